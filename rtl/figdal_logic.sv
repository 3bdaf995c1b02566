`timescale 1ps / 1ps

module figdal_logic (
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

    logic capture;

    figdal_ctrl control (
        .clk, .rst_n, .tapb8, .tapb16, .tapb24, .done, .busy,
        .hold_n, .dll_start, .count_rst_n, .clear_n, .capture, .valid
    );

    figdal_code #(.FINE_BITS(24)) assembly (
        .done, .capture, .rst_n, .flag, .fine, .count_rise, .count_fall,
        .code, .missed
    );

endmodule
