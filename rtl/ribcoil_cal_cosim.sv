module ribcoil_cal_cosim (
    input  logic [2:0]  in,
    output logic [21:0] out
);

    // the d_cosim shim made by vlnggen reorders separate ports, so the logic is
    // reached through one vector each way. The d_cosim instance lists each vector
    // MSB first: in = {cmp, en, clk}, out = {done, cmp_clk, det_rst, code, therm}.
    ribcoil_cal cal (
        .clk    (in[0]),
        .en     (in[1]),
        .cmp    (in[2]),
        .therm  (out[14:0]),
        .code   (out[18:15]),
        .det_rst(out[19]),
        .cmp_clk(out[20]),
        .done   (out[21])
    );

endmodule
