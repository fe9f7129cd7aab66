`timescale 1ns / 1ps

module ribcoil_cal_tb;

    localparam int DONE_EDGE = 32;
    localparam int FIRST_TRIAL_EDGE = 3;
    localparam int TRIAL_EDGES = 7;
    localparam int SETTLE_EDGES = 4;
    localparam int ACQUIRE_EDGES = 2;
    localparam int FINAL_EDGE = FIRST_TRIAL_EDGE + 4 * TRIAL_EDGES;

    // a trip level this close to a settled swing lets the common-mode residual decide,
    // so such cases run with the step switched off
    localparam real NEAR_V = 0.010;

    logic       clk = 1'b0;
    logic       en = 1'bx;
    logic       man = 1'b0;
    logic [3:0] code_in = '0;
    logic [2:0] trim = '0;
    logic       done;
    logic       low;
    logic [3:0] code;
    real        coil_dbm;
    real        pad_swing_v;

    ribcoil_model dut (.*);

    wire [14:0] therm = dut.therm;
    wire        det_rst = dut.det_rst;
    wire        cmp_clk = dut.cmp_clk;

    int failures = 0;
    int unknown_outputs = 0;
    int searches = 0;
    int near_cases = 0;
    int expected_count[16];
    bit watching = 1'b0;

    always #5 clk = ~clk;

    // edges since en rose
    int edge_count = 0;
    int done_edge = 0;
    int strobe_count = 0;
    int strobe_edge[4];
    int release_edge[4];
    int reset_edge[4];
    int code_edge[5];
    int code_moves = 0;
    logic [3:0] trial_code[4];

    always @(posedge clk)
        if (en === 1'b1)
            edge_count++;

    always @(posedge en) begin
        edge_count = 0;
        done_edge = 0;
        strobe_count = 0;
        code_moves = 0;
    end

    always @(posedge done)
        if (en === 1'b1)
            done_edge = edge_count;

    always @(code)
        if (en === 1'b1) begin
            if (code_moves < 5)
                code_edge[code_moves] = edge_count;
            code_moves++;
            if (done === 1'b1) begin
                failures++;
                $display("code moved to %0d after done at %0t", code, $realtime);
            end
        end

    always @(negedge det_rst)
        if (en === 1'b1 && strobe_count < 4)
            release_edge[strobe_count] = edge_count;

    always @(posedge det_rst)
        if (en === 1'b1 && strobe_count > 0 && strobe_count <= 4)
            reset_edge[strobe_count - 1] = edge_count;

    // strobe and detector reset
    realtime strobe_rise = 0.0;
    realtime release_time = 0.0;

    always @(negedge det_rst) release_time = $realtime;

    always @(posedge cmp_clk) begin
        strobe_rise = $realtime;
        if (strobe_count < 4) begin
            strobe_edge[strobe_count] = edge_count;
            trial_code[strobe_count] = code;
        end
        strobe_count++;
        #0.001;
        if (watching && (det_rst !== 1'b0 || $realtime - release_time < 19.999)) begin
            failures++;
            $display("strobe at %0t with det_rst %b, released %0.3f ns before", $realtime, det_rst,
                     $realtime - release_time);
        end
    end

    // a strobe cut short by en falling is legal
    always @(negedge cmp_clk)
        if (watching && en === 1'b1 && $realtime - strobe_rise != 10.0) begin
            failures++;
            $display("strobe of %0.3f ns at %0t", $realtime - strobe_rise, $realtime);
        end

    always @(posedge det_rst) begin
        #0.001;
        if (watching && cmp_clk !== 1'b0) begin
            failures++;
            $display("det_rst rose during the strobe at %0t", $realtime);
        end
    end

    // unknown outputs
    // reduction XOR stands in for $isunknown, which misreads this concatenation in
    // this Icarus release
    always @(therm, code, det_rst, cmp_clk, done) begin
        #0.001;
        if (watching && ^{therm, code, det_rst, cmp_clk, done} === 1'bx) begin
            unknown_outputs++;
            $display("unknown output at %0t", $realtime);
        end
    end

    always @(negedge clk) begin
        if (watching && ^{therm, code, det_rst, cmp_clk, done} === 1'bx) begin
            unknown_outputs++;
            $display("unknown output at %0t", $realtime);
        end
        if (watching && en === 1'b0)
            check_parked("en low");
    end

    function automatic logic [14:0] thermometer(input int count);
        return 15'((32'd1 << count) - 1);
    endfunction

    // expected results from the model's settled swing
    function automatic real trip_v();
        return dut.loop.threshold_v + dut.loop.offset_v;
    endfunction

    function automatic int expected_code();
        int best = 0;
        for (int count = 0; count < 16; count++)
            if (dut.loop.settled_swing_v(count) < trip_v())
                best = count;
        return best;
    endfunction

    function automatic bit near_trip();
        for (int count = 0; count < 16; count++)
            if (dut.loop.settled_swing_v(count) > trip_v() - NEAR_V
                && dut.loop.settled_swing_v(count) < trip_v() + NEAR_V)
                return 1'b1;
        return 1'b0;
    endfunction

    task automatic check_parked(input string where);
        if (therm !== '0 || code !== '0 || done !== 1'b0 || cmp_clk !== 1'b0 || det_rst !== 1'b1) begin
            failures++;
            $display("%s: not parked at %0t (therm %b code %0d done %b cmp_clk %b det_rst %b)",
                     where, $realtime, therm, code, done, cmp_clk, det_rst);
        end
    endtask

    task automatic park(input int cycles);
        en = 1'b0;
        #0.1 check_parked("en falling");
        repeat (cycles) @(posedge clk);
    endtask

    task automatic setup(input real vdd, input real pad_gain, input real threshold_v,
                         input real offset_v, input bit carrier);
        dut.loop.vdd = vdd;
        dut.loop.pad_gain = pad_gain;
        dut.loop.threshold_v = threshold_v;
        dut.loop.offset_v = offset_v;
        dut.loop.carrier = carrier;
        dut.loop.cm_step_enable = 1'b1;
    endtask

    // en rises 1 to 9 ns after a clock edge, away from both edges
    task automatic raise_en();
        @(posedge clk);
        #($urandom_range(1000, 9000) / 1000.0);
        en = 1'b1;
    endtask

    task automatic search(input string name, input int expected);
        logic [3:0] kept;
        logic [3:0] trial;
        int         applied;

        if (near_trip()) begin
            dut.loop.cm_step_enable = 1'b0;
            near_cases++;
        end

        raise_en();
        repeat (DONE_EDGE + 8) @(posedge clk);
        #1;
        searches++;
        expected_count[expected]++;

        if (done !== 1'b1 || done_edge != DONE_EDGE) begin
            failures++;
            $display("%s: done %b at edge %0d", name, done, done_edge);
        end
        if (code !== 4'(expected) || therm !== thermometer(expected) || det_rst !== 1'b1 || cmp_clk !== 1'b0) begin
            failures++;
            $display("%s: code %0d (expected %0d) therm %b det_rst %b cmp_clk %b", name, code, expected,
                     therm, det_rst, cmp_clk);
        end
        if (strobe_count != 4) begin
            failures++;
            $display("%s: %0d strobes", name, strobe_count);
        end

        // sequence of one search
        kept = '0;
        for (int bit_index = 0; bit_index < 4 && bit_index < strobe_count; bit_index++) begin
            trial = kept | (4'b1000 >> bit_index);
            applied = FIRST_TRIAL_EDGE + bit_index * TRIAL_EDGES;
            if (code_edge[bit_index] != applied
                || release_edge[bit_index] != applied + SETTLE_EDGES
                || strobe_edge[bit_index] != applied + SETTLE_EDGES + ACQUIRE_EDGES
                || reset_edge[bit_index] != applied + TRIAL_EDGES) begin
                failures++;
                $display("%s: trial %0d applied at edge %0d, released at %0d, strobed at %0d, reset at %0d",
                         name, bit_index, code_edge[bit_index], release_edge[bit_index],
                         strobe_edge[bit_index], reset_edge[bit_index]);
            end
            if (trial_code[bit_index] !== trial) begin
                failures++;
                $display("%s: trial %0d strobed code %0d, expected %0d", name, bit_index,
                         trial_code[bit_index], trial);
            end
            if (dut.loop.settled_swing_v(trial) < trip_v())
                kept = trial;
        end

        // the last trial refused leaves the code in place, so no move at the final edge
        if (code_moves > 4 && code_edge[4] != FINAL_EDGE) begin
            failures++;
            $display("%s: final code at edge %0d", name, code_edge[4]);
        end

        repeat (20) @(posedge clk);
        #1;
        if (code !== 4'(expected) || therm !== thermometer(expected) || done !== 1'b1) begin
            failures++;
            $display("%s: result not held (code %0d done %b)", name, code, done);
        end
    endtask

    task automatic sweep_case(input real vdd, input real pad_gain, input real threshold_v,
                              input real offset_v);
        string name;

        setup(vdd, pad_gain, threshold_v, offset_v, 1'b1);
        name = $sformatf("vdd %0.2f gain %0.3f threshold %0.4f offset %0.3f", vdd, pad_gain,
                         threshold_v, offset_v);
        search(name, expected_code());
        park(3);
    endtask

    // en dropped during a search at a given edge and offset, then a whole search
    task automatic abort(input int drop_edge, input real delay_ns, input real pad_gain);
        string name;

        setup(1.8, pad_gain, 0.745, 0.0, 1'b1);
        raise_en();
        wait (edge_count == drop_edge);
        #(delay_ns);
        park(4);
        name = $sformatf("after en fell at edge %0d + %0.1f ns", drop_edge, delay_ns);
        search(name, expected_code());
        park(3);
    endtask

    real vdds[5] = '{1.62, 1.71, 1.8, 1.89, 1.98};
    real gains[11] = '{0.2, 0.35, 0.45, 0.5, 0.55, 0.6, 0.7, 0.9, 1.3, 2.5, 8.0};
    real offsets[3] = '{-0.03, 0.0, 0.025};
    int  drop_edges[14] = '{1, 2, 3, 5, 7, 8, 9, 10, 16, 23, 29, 30, 31, 32};
    real drop_delays[3] = '{0.5, 3.0, 8.5};

    initial begin
        real low;
        real high;

        // reset from unknown
        #12.5;
        en = 1'b0;
        #0.1 watching = 1'b1;
        check_parked("reset from unknown");
        repeat (3) @(posedge clk);

        // loop gain, offset and supply at the design threshold
        foreach (vdds[v])
            foreach (gains[g])
                foreach (offsets[o])
                    sweep_case(vdds[v], gains[g], 0.745, offsets[o]);

        // threshold halfway between neighbouring codes, so every code is expected
        foreach (vdds[v])
            for (int count = 0; count < 16; count++) begin
                setup(vdds[v], 0.55, 0.745, 0.0, 1'b1);
                low = dut.loop.settled_swing_v(count);
                high = count < 15 ? dut.loop.settled_swing_v(count + 1) : low + 0.1;
                sweep_case(vdds[v], 0.55, (low + high) / 2.0, 0.0);
            end

        // en dropped during a search
        foreach (drop_edges[d])
            abort(drop_edges[d], drop_delays[d % 3], d % 2 ? 0.45 : 0.6);

        // en raised before the carrier runs
        setup(1.98, 0.6, 0.745, 0.0, 1'b0);
        search("no carrier", 15);
        if (^{therm, code, det_rst, cmp_clk, done} === 1'bx) begin
            failures++;
            $display("no carrier: unknown output");
        end
        dut.loop.carrier = 1'b1;
        repeat (10) @(posedge clk);
        #1;
        if (code !== 4'd15 || done !== 1'b1) begin
            failures++;
            $display("no carrier: code %0d done %b once the carrier runs, before en is cycled", code, done);
        end
        park(3);
        search("carrier started, en cycled", expected_code());
        park(3);

        watching = 1'b0;
        for (int count = 0; count < 16; count++)
            if (expected_count[count] == 0) begin
                failures++;
                $display("code %0d never expected by the sweep", count);
            end

        $display("searches = %0d", searches);
        $display("near_threshold_cases = %0d", near_cases);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #500000;
        $fatal(1, "watchdog expired at %0t", $realtime);
    end

endmodule
