`timescale 1ps / 1ps

// logic of the channel as the analog benches run it, with a record of every valid code
module figdal_bench (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        tapb8,
    input  logic        tapb16,
    input  logic        tapb24,
    input  logic        done,
    input  logic        busy,
    input  logic [32:1] flag,
    input  logic [23:0] fine,
    input  logic [1:0]  count_rise,
    input  logic [1:0]  count_fall,
    output logic        hold_n,
    output logic        dll_start,
    output logic        count_rst_n,
    output logic        clear_n,
    output logic        valid,
    output logic        missed,
    output logic [9:0]  code
);

    figdal_logic core (.*);

    // the analog benches start from a locked DLL (vctrl from the lock run), so the logic starts
    // at the end of its hold: the pfd, the counter and the front end enter the operating point
    // held, the pfd is released at the first clock edge with the pump's pull-up off, and the
    // watchdog clears the front end as after a lost conversion. The counter leaves reset on the
    // third clock edge, so every run counts from the same front.
    initial begin
        core.control.rst_sync     = 2'b11;
        core.control.count_delay  = 2'd0;
        core.control.hold_count   = core.control.HOLD_CYCLES;
        core.control.guard_count  = '0;
        core.control.hold_n       = 1'b0;
        core.control.dll_start    = 1'b0;
        core.control.tap_meta     = 3'b100;
        core.control.tap_sync     = 3'b100;
        core.control.busy_sync    = 2'b00;
        core.control.busy_count   = '0;
        core.control.clear_count  = 2'd2;
        core.control.request      = 1'b0;
        core.control.answer       = 1'b0;
        core.control.request_sync = 2'b00;
    end

    integer record;
    initial record = $fopen("codes.txt", "w");
    always @(posedge valid) begin
        $fdisplay(record, "%0d %0d %0d", $time, code, missed);
        $fflush(record);
    end

    // the parts of each code, for reading a run: time, front index, fine count, counter copies
    integer parts;
    initial parts = $fopen("parts.txt", "w");
    always @(posedge valid) begin
        $fdisplay(parts, "%0d front %0d fine %0d rise %0d fall %0d", $time, core.assembly.front,
                  core.assembly.fine_count, core.assembly.rise_held, core.assembly.fall_held);
        $fflush(parts);
    end

endmodule
