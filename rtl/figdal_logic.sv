`timescale 1ps / 1ps

module figdal_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        tap8,
    input  logic        tap16,
    input  logic        tap24,
    input  logic        done,
    input  logic [32:1] fired,
    input  logic [23:0] fine,
    input  logic [1:0]  count_rise,
    input  logic [1:0]  count_fall,
    output logic        hold_n,
    output logic        count_rst_n,
    output logic        valid,
    output logic        missed,
    output logic [9:0]  code
);

    logic capture;

    figdal_ctrl control (
        .clk, .rst_n, .tap8, .tap16, .tap24, .done,
        .hold_n, .count_rst_n, .capture, .valid
    );

    figdal_code #(.FINE_BITS(24)) assembly (
        .done, .capture, .rst_n, .fired, .fine, .count_rise, .count_fall,
        .code, .missed
    );

endmodule
