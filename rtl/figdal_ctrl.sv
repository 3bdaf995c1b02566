`timescale 1ps / 1ps

module figdal_ctrl #(
    parameter int HOLD_CYCLES = 32,
    parameter int GUARD_CYCLES = 4,
    parameter int BUSY_CYCLES = 8,
    parameter int CLEAR_CYCLES = 2
) (
    input  logic clk,
    input  logic rst_n,
    input  logic tapb8,
    input  logic tapb16,
    input  logic tapb24,
    input  logic done,
    input  logic busy,
    output logic hold_n,
    output logic dll_start,
    output logic count_rst_n,
    output logic clear_n,
    output logic capture,
    output logic valid
);

    // reset synchroniser
    logic [1:0] rst_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= '0;
        else        rst_sync <= {rst_sync[0], 1'b1};
    wire run = rst_sync[1];

    // the counter leaves reset at the fourth edge after rst_n is sampled high, so count 0
    // starts on the range-counter step at which the chip released rst_n
    logic [1:0] count_delay;
    always_ff @(posedge clk)
        if (!run)                     count_delay <= '0;
        else if (count_delay != 2'd3) count_delay <= count_delay + 2'd1;
    assign count_rst_n = (count_delay == 2'd3);

    // lock guard on the samplers' complements: t8 high, or t16 high with t24 low, means more
    // than one rising wave
    logic [2:0] tap_meta, tap_sync;
    always_ff @(posedge clk) begin
        tap_meta <= ~{tapb24, tapb16, tapb8};
        tap_sync <= tap_meta;
    end
    wire wrong_wave = tap_sync[0] | (tap_sync[1] & ~tap_sync[2]);

    logic [$clog2(HOLD_CYCLES+1)-1:0] hold_count;
    logic [$clog2(GUARD_CYCLES+1)-1:0] guard_count;
    // dll_start pulls vctrl up to the shortest delay while the DLL is held; it is a register of
    // its own because the pfd also enters a power-up operating point held with the pump idle
    always_ff @(posedge clk) begin
        if (!run) begin
            hold_count  <= '0;
            guard_count <= '0;
            hold_n      <= 1'b0;
            dll_start   <= 1'b1;
        end else if (!hold_n) begin
            guard_count <= '0;
            if (hold_count == HOLD_CYCLES[$bits(hold_count)-1:0]) begin
                hold_n    <= 1'b1;
                dll_start <= 1'b0;
            end else hold_count <= hold_count + 1'b1;
        end else if (wrong_wave) begin
            if (guard_count == GUARD_CYCLES[$bits(guard_count)-1:0] - 1'b1) begin
                hold_n     <= 1'b0;
                dll_start  <= 1'b1;
                hold_count <= '0;
            end else guard_count <= guard_count + 1'b1;
        end else guard_count <= '0;
    end

    // front-end watchdog: busy for BUSY_CYCLES edges means a conversion was lost, because a
    // finished one ends busy with its own rearm
    logic [1:0] busy_sync;
    logic [$clog2(BUSY_CYCLES+1)-1:0] busy_count;
    logic [$clog2(CLEAR_CYCLES+1)-1:0] clear_count;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            busy_sync   <= '0;
            busy_count  <= '0;
            clear_count <= '0;
        end else begin
            busy_sync <= {busy_sync[0], busy};
            if (clear_count != '0) begin
                clear_count <= clear_count - 1'b1;
                busy_count  <= '0;
            end else if (!busy_sync[1]) busy_count <= '0;
            else if (busy_count == BUSY_CYCLES[$bits(busy_count)-1:0] - 1'b1) begin
                clear_count <= CLEAR_CYCLES[$bits(clear_count)-1:0];
                busy_count  <= '0;
            end else busy_count <= busy_count + 1'b1;
        end
    // active low, so that every output of the logic is low while the front end is held
    assign clear_n = run && (clear_count == '0);

    // hand-over: done toggles a request, the clock side answers after two flops
    logic request, answer;
    logic [1:0] request_sync;
    assign capture = (request == answer);
    always_ff @(posedge done or negedge rst_n)
        if (!rst_n)        request <= 1'b0;
        else if (capture)  request <= ~request;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            request_sync <= '0;
            answer       <= 1'b0;
        end else begin
            request_sync <= {request_sync[0], request};
            answer       <= request_sync[1];
        end

    // valid for the one cycle between the second flop and the answer
    assign valid = request_sync[1] ^ answer;

endmodule
