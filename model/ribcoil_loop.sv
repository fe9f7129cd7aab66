`timescale 1ns / 1ps

module ribcoil_loop (
    input  logic [14:0] therm,
    input  logic        det_rst,
    input  logic        cmp_clk,
    output logic        cmp,
    output real         coil_dbm,
    output real         pad_swing_v
);

    localparam int CELLS = 15;

    // corner parameters, set by the bench before EN rises
    real vdd = 1.8;
    real pad_gain = 0.55;
    real threshold_v = 0.745;
    real offset_v = 0.0;
    real full_code_coil_mw = 52.7;
    bit  carrier = 1'b1;

    // common-mode step at the pads as the divider node sees it
    bit  cm_step_enable = 1'b1;
    real tau_couple_ns = 3.0;

    int  cells;
    real step_v;
    real step_ns;
    real release_v;
    real detected_v;

    function automatic real settled_swing_v(input int count);
        if (!carrier)
            return 0.0;
        return pad_gain * vdd * count / CELLS;
    endfunction

    function automatic real coil_power_dbm(input int count);
        if (!carrier || count == 0)
            return -200.0;
        return 10.0 * $log10(full_code_coil_mw * (count * 1.0 / CELLS) ** 2);
    endfunction

    // a code change of n cells moves both pads by n/15 of vdd/2. The divider node is
    // coupled to its bias with tau_couple_ns, so it carries what is left of the steps,
    // referred here to the pad
    function automatic real coupled_step_v(input real now_ns);
        if (!cm_step_enable)
            return 0.0;
        return step_v * $exp(-(now_ns - step_ns) / tau_couple_ns);
    endfunction

    always @(therm) begin
        step_v = coupled_step_v($realtime) + ($countones(therm) - cells) * vdd / 2.0 / CELLS;
        step_ns = $realtime;
        cells = $countones(therm);
    end

    // the hold node tracks the divider's lowest point from release on, so the decay of
    // a positive residual between release and strobe reads as extra negative swing
    always @(negedge det_rst)
        release_v = coupled_step_v($realtime);

    always @(posedge cmp_clk) begin
        detected_v = settled_swing_v(cells) + release_v - coupled_step_v($realtime);
        cmp <= #1 det_rst || detected_v < threshold_v + offset_v;
    end

    always @* begin
        coil_dbm = coil_power_dbm(cells);
        pad_swing_v = settled_swing_v(cells);
    end

    initial begin
        cells = 0;
        step_v = 0.0;
        step_ns = 0.0;
        release_v = 0.0;
        detected_v = 0.0;
        cmp = 1'b0;
    end

endmodule
