`timescale 1ps / 1ps

module figdal_code #(
    parameter int FINE_BITS = 24,
    parameter int FINE_OFFSET = 8
) (
    input  logic                 done,
    input  logic                 capture,
    input  logic                 rst_n,
    input  logic [32:1]          flag,
    input  logic [FINE_BITS-1:0] fine,
    input  logic [1:0]           count_rise,
    input  logic [1:0]           count_fall,
    output logic [9:0]           code,
    output logic                 missed
);

    // hand-over register, loaded by done itself
    logic [32:1]          flag_held;
    logic [FINE_BITS-1:0] fine_held;
    logic [1:0]           rise_held, fall_held;
    always_ff @(posedge done or negedge rst_n)
        if (!rst_n) begin
            flag_held <= '0;
            fine_held <= '0;
            rise_held <= '0;
            fall_held <= '0;
        end else if (capture) begin
            flag_held <= flag;
            fine_held <= fine;
            rise_held <= count_rise;
            fall_held <= count_fall;
        end

    // front index from the one stop flag that passed its edge
    logic [5:0] front;
    logic [5:0] flags_set;
    always_comb begin
        front = 6'd0;
        flags_set = '0;
        for (int k = 1; k <= 32; k++)
            if (flag_held[k]) begin
                front = 6'(k);
                flags_set += 6'd1;
            end
    end
    assign missed = (flags_set != 6'd1);

    // fine count, tolerant of a bubble
    logic [5:0] fine_count;
    always_comb begin
        fine_count = '0;
        for (int k = 0; k < FINE_BITS; k++) fine_count += 6'(fine_held[k]);
    end

    wire [1:0] rise_binary = {rise_held[1], rise_held[1] ^ rise_held[0]};
    wire [1:0] fall_binary = {fall_held[1], fall_held[1] ^ fall_held[0]};

    // counter copy away from its own edge, referred to the edge that ends the fired wave
    logic [1:0] count;
    always_comb begin
        if (front <= 6'd8)       count = fall_binary + 2'd2;
        else if (front <= 6'd24) count = rise_binary + 2'd1;
        else                     count = fall_binary + 2'd1;
    end

    wire [9:0] coarse = 10'(32 - front);
    wire [9:0] fine_code = 10'(fine_count) - 10'(FINE_OFFSET);
    assign code = {count, 8'd0} - {coarse[6:0], 3'd0} - fine_code;

endmodule
