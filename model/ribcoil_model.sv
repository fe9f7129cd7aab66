`timescale 1ns / 1ps

module ribcoil_model (
    input  logic       clk,
    input  logic       en,
    input  logic       man,
    input  logic [3:0] code_in,
    input  logic [2:0] trim,
    output logic       done,
    output logic       low,
    output logic [3:0] code,
    output real        coil_dbm,
    output real        pad_swing_v
);

    logic [14:0] therm;
    logic        det_rst;
    logic        cmp_clk;
    logic        cmp;

    ribcoil_cal logic_core (
        .clk, .en, .cmp, .man, .code_in, .trim, .therm, .code, .det_rst, .cmp_clk, .done, .low
    );

    ribcoil_loop loop (
        .therm, .det_rst, .cmp_clk, .cmp, .coil_dbm, .pad_swing_v
    );

endmodule
