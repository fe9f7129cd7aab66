module ribcoil_cal_cosim (
    input  logic [10:0] in,
    output logic [22:0] out
);

    // the d_cosim shim made by vlnggen reorders separate ports, so the logic is
    // reached through one vector each way. The d_cosim instance lists each vector
    // MSB first: in = {trim, code_in, man, cmp, en, clk},
    // out = {low, done, cmp_clk, det_rst, code, therm}.
    ribcoil_cal cal (
        .clk    (in[0]),
        .en     (in[1]),
        .cmp    (in[2]),
        .man    (in[3]),
        .code_in(in[7:4]),
        .trim   (in[10:8]),
        .therm  (out[14:0]),
        .code   (out[18:15]),
        .det_rst(out[19]),
        .cmp_clk(out[20]),
        .done   (out[21]),
        .low    (out[22])
    );

endmodule
