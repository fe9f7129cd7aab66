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
    localparam int HARMONICS = 15;
    localparam int WAVE_POINTS = 1440;
    localparam real COIL_OHM = 1.8;
    localparam real CARRIER_HZ = 990.0e6;
    localparam real PI = 3.14159265358979;

    // corner parameters, set by the bench before EN rises
    real vdd = 1.8;
    real pad_gain = 0.55;
    real threshold_v = 0.745;
    real offset_v = 0.0;
    real full_code_coil_mw = 52.7;
    bit  carrier = 1'b1;

    // full-code switch-node wave and the network's transfers at the harmonics 1 to 15,
    // index 0 the carrier. switch_* is the switch-node phasor in volts, differential at odd
    // harmonics and common mode at even ones, pad_* the p pad per volt of it, and
    // input_siemens the real part of the arrays' admittance to it. coil_* is the coil
    // current per differential switch-node volt at the carrier
    real switch_re[HARMONICS];
    real switch_im[HARMONICS];
    real pad_re[HARMONICS];
    real pad_im[HARMONICS];
    real input_siemens[HARMONICS];
    real coil_re = 0.0;
    real coil_im = 0.0;

    // switch-node phasors of the enabled and the parked cells at part_count, from the
    // part-code switch bench, in the same form as switch_*; part_count 0 loads none
    int  part_count = 0;
    real enabled_re[HARMONICS];
    real enabled_im[HARMONICS];
    real parked_re[HARMONICS];
    real parked_im[HARMONICS];

    // the detector's threshold on the pad wave at part_count, as a mean - min like threshold_v
    // on the full-code wave
    real part_threshold_v = 0.0;

    // departure from n/15 at each count, as a share of the swing and in dB of coil power, and
    // the threshold's departure from threshold_v
    real part_swing[CELLS + 1];
    real part_coil_db[CELLS + 1];
    real part_threshold_shift_v[CELLS + 1];

    real wave_re[HARMONICS];
    real wave_im[HARMONICS];

    // supply
    real buffer_mw = 0.0;
    real static_mw = 0.0;
    real drive_cell_mw = 0.0;
    real switch_supply_cell_mw = 0.0;
    real array_pf = 0.0;

    // drivers and switches of the whole array at part_count, scaled from the part-code bench's
    // own supplies; 0 keeps the textbook charge-sharing loss
    real part_array_mw = 0.0;
    real charge_sharing_scale = 1.0;

    // common-mode step at the pads as the divider node sees it
    bit  cm_step_enable = 1'b1;
    real tau_couple_ns = 2.65;
    real tau_pad_ns = 65.7;
    real cm_gain = 0.965;
    real switch_mean_v = 0.844;

    int  cells;
    real pad_step_v;
    real fast_v;
    real slow_v;
    real step_ns;
    real detected_v;

    // pad wave and coil power from the arrays' switch-node wave in wave_*, since Icarus
    // passes no arrays to functions

    function automatic real pad_wave_v(input real phase);
        real sum;
        real re;
        real im;
        int  order;
        sum = 0.0;
        for (int h = 0; h < HARMONICS; h++) begin
            order = h + 1;
            re = wave_re[h] * pad_re[h] - wave_im[h] * pad_im[h];
            im = wave_re[h] * pad_im[h] + wave_im[h] * pad_re[h];
            sum += re * $cos(order * phase) - im * $sin(order * phase);
        end
        return sum;
    endfunction

    // the detector reads mean - min, as the threshold is defined on its block bench
    function automatic real wave_swing_v();
        real value;
        real mean;
        real lowest;
        mean = 0.0;
        lowest = 1.0e9;
        for (int point = 0; point < WAVE_POINTS; point++) begin
            value = pad_wave_v(2.0 * PI * point / WAVE_POINTS);
            mean += value / WAVE_POINTS;
            if (value < lowest)
                lowest = value;
        end
        return mean - lowest;
    endfunction

    function automatic real full_code_pad_swing_v();
        for (int h = 0; h < HARMONICS; h++) begin
            wave_re[h] = switch_re[h];
            wave_im[h] = switch_im[h];
        end
        return wave_swing_v();
    endfunction

    function automatic real full_code_coil_from_phasors_mw();
        real re;
        real im;
        re = switch_re[0] * coil_re - switch_im[0] * coil_im;
        im = switch_re[0] * coil_im + switch_im[0] * coil_re;
        return 0.5 * (re * re + im * im) * COIL_OHM * 1.0e3;
    endfunction

    // part code
    // With S the full-code phasors, E and P the enabled and parked cells' phasors at the part
    // count m and s = n/15, the array's switch-node wave at m is
    //   A = (m/15) E + (1 - m/15) P
    // and the pad wave and coil current are A through the same transfers as S. The parked
    // cells draw edge current in proportion to the bus step (s) and their share (1 - s), and
    // it flows in the enabled ones, so the departure from n/15 goes as s (1 - s) and, as a
    // share of n/15, as 1 - s:
    //   part_swing[n] = (swing(A) / ((m/15) swing(S)) - 1) (1 - s) / (1 - m/15)
    //   part_coil_db[n] = 20 log10(1 + (|A1| / ((m/15) |S1|) - 1) (1 - s) / (1 - m/15))
    // The detector reads the dips of the two waves differently, so its threshold moves from
    // threshold_v on S to part_threshold_v on A by the same law:
    //   part_threshold_shift_v[n] = (part_threshold_v - threshold_v) (1 - s) / (1 - m/15)
    // The departure is carried as a share and not as a wave, because a straight line between
    // the two waves blends edges of two timings and fills the dip that the detector reads.
    function automatic void apply_part_code();
        real share;
        real along;
        real swing_rise;
        real coil_rise;
        real part_swing_v;

        for (int count = 0; count <= CELLS; count++) begin
            part_swing[count] = 0.0;
            part_coil_db[count] = 0.0;
            part_threshold_shift_v[count] = 0.0;
        end
        if (part_count <= 0)
            return;
        if (part_count >= CELLS)
            $fatal(1, "part_count %0d is not a part code", part_count);

        share = part_count * 1.0 / CELLS;
        for (int h = 0; h < HARMONICS; h++) begin
            wave_re[h] = share * enabled_re[h] + (1.0 - share) * parked_re[h];
            wave_im[h] = share * enabled_im[h] + (1.0 - share) * parked_im[h];
        end
        coil_rise = $sqrt(wave_re[0] ** 2 + wave_im[0] ** 2)
            / (share * $sqrt(switch_re[0] ** 2 + switch_im[0] ** 2)) - 1.0;
        part_swing_v = wave_swing_v();
        swing_rise = part_swing_v / (share * full_code_pad_swing_v()) - 1.0;

        for (int count = 1; count < CELLS; count++) begin
            along = (CELLS - count) * 1.0 / (CELLS - part_count);
            part_swing[count] = swing_rise * along;
            part_coil_db[count] = 20.0 * $log10(1.0 + coil_rise * along);
            part_threshold_shift_v[count] = (part_threshold_v - threshold_v) * along;
        end
    endfunction

    // pad_gain and full_code_coil_mw take the synthesised wave, so that the loop's
    // equations below stay linear in the count of enabled cells but for the part-code term
    function automatic void apply_phasors();
        pad_gain = full_code_pad_swing_v() / vdd;
        full_code_coil_mw = full_code_coil_from_phasors_mw();
        apply_part_code();
        apply_part_supply();
    endfunction

    // code to amplitude

    function automatic real settled_swing_v(input int count);
        if (!carrier || count <= 0)
            return 0.0;
        if (count > CELLS)
            count = CELLS;
        return pad_gain * vdd * count / CELLS * (1.0 + part_swing[count]);
    endfunction

    function automatic real coil_power_dbm(input int count);
        if (!carrier || count <= 0)
            return -200.0;
        if (count > CELLS)
            count = CELLS;
        return 10.0 * $log10(full_code_coil_mw * (count * 1.0 / CELLS) ** 2) + part_coil_db[count];
    endfunction

    // supply power
    // rf_buf and the static loads draw at every code, each enabled cell its drivers and its
    // switch loss, and the network its input power, which goes with the square of the count.
    // A cell's switch loss is its switch supply at full code less its share of the network
    // input. Switching units against parked ones also redistributes charge on every edge,
    // which costs count/15 (1 - count/15) of the array's C V^2 f a side ("A Switched-Capacitor
    // RF Power Amplifier", IEEE JSSC, December 2011, section II). The part-code bench measures
    // less (the switch nodes do not reach the rails, and the parked ones move), so with
    // part_array_mw loaded the loss is scaled to make the array's supply at part_count equal
    // the bench's
    function automatic real network_input_mw(input int count);
        real sum;
        sum = 0.0;
        for (int h = 0; h < HARMONICS; h++)
            sum += 0.5 * (switch_re[h] ** 2 + switch_im[h] ** 2) * input_siemens[h];
        return sum * (count * 1.0 / CELLS) ** 2 * 1.0e3;
    endfunction

    function automatic real charge_sharing_mw(input int count);
        real share;
        share = count * 1.0 / CELLS;
        return charge_sharing_scale * 2.0 * share * (1.0 - share) * array_pf * 1.0e-12 * vdd ** 2
            * CARRIER_HZ * 1.0e3;
    endfunction

    function automatic void apply_part_supply();
        real textbook;
        charge_sharing_scale = 1.0;
        if (part_count <= 0 || part_array_mw <= 0.0)
            return;
        textbook = charge_sharing_mw(part_count);
        if (textbook <= 0.0)
            $fatal(1, "no charge-sharing loss at part_count %0d to scale", part_count);
        charge_sharing_scale = (part_array_mw - (supply_mw(part_count) - buffer_mw - static_mw
                                                 - textbook)) / textbook;
    endfunction

    function automatic real switch_loss_cell_mw();
        return switch_supply_cell_mw - network_input_mw(CELLS) / CELLS;
    endfunction

    function automatic real supply_mw(input int count);
        return buffer_mw + static_mw + count * (drive_cell_mw + switch_loss_cell_mw())
            + network_input_mw(count) + charge_sharing_mw(count);
    endfunction

    function automatic real efficiency_pct(input int count);
        if (count == 0)
            return 0.0;
        return 100.0 * 10.0 ** (coil_power_dbm(count) / 10.0) / supply_mw(count);
    endfunction

    // common-mode step
    // a code change of n cells moves both switch-node averages by n/15 of switch_mean_v, and
    // the pads follow by cm_gain before their bias pulls them back with tau_pad_ns. The
    // divider node is coupled to its bias with tau_couple_ns, so it carries
    // S/(tp - tc) (tp exp(-t/tc) - tc exp(-t/tp)) of a pad step S, referred here to the pad
    function automatic real residual_v(input real now_ns);
        if (!cm_step_enable)
            return 0.0;
        return fast_v * $exp(-(now_ns - step_ns) / tau_couple_ns)
            + slow_v * $exp(-(now_ns - step_ns) / tau_pad_ns);
    endfunction

    always @(therm) begin
        pad_step_v = ($countones(therm) - cells) * switch_mean_v * cm_gain / CELLS;
        fast_v = fast_v * $exp(-($realtime - step_ns) / tau_couple_ns)
            + pad_step_v * tau_pad_ns / (tau_pad_ns - tau_couple_ns);
        slow_v = slow_v * $exp(-($realtime - step_ns) / tau_pad_ns)
            - pad_step_v * tau_couple_ns / (tau_pad_ns - tau_couple_ns);
        step_ns = $realtime;
        cells = $countones(therm);
    end

    // the follower's pull-up lets the hold node follow the slow residual, so a residual
    // below the bias at the strobe reads as extra swing
    always @(posedge cmp_clk) begin
        detected_v = settled_swing_v(cells) - residual_v($realtime);
        cmp <= #1 det_rst || detected_v < threshold_v + part_threshold_shift_v[cells] + offset_v;
    end

    always @* begin
        coil_dbm = coil_power_dbm(cells);
        pad_swing_v = settled_swing_v(cells);
    end

    initial begin
        cells = 0;
        pad_step_v = 0.0;
        fast_v = 0.0;
        slow_v = 0.0;
        step_ns = 0.0;
        detected_v = 0.0;
        cmp = 1'b0;
        for (int h = 0; h < HARMONICS; h++) begin
            switch_re[h] = 0.0;
            switch_im[h] = 0.0;
            pad_re[h] = 0.0;
            pad_im[h] = 0.0;
            input_siemens[h] = 0.0;
        end
    end

endmodule
