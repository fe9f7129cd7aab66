`timescale 1ns / 1ps

module ribcoil_cal_tb;

    localparam int DONE_EDGE = 32;
    localparam int FIRST_TRIAL_EDGE = 3;
    localparam int TRIAL_EDGES = 7;
    localparam int SETTLE_EDGES = 4;
    localparam int ACQUIRE_EDGES = 2;
    localparam int FINAL_EDGE = FIRST_TRIAL_EDGE + 4 * TRIAL_EDGES;
    localparam int RAMP_EDGES = 10;
    localparam int MANUAL_EDGE = 3;

    // a host pin that moves just after edge E is first used by the state machine at
    // edge E + HOST_EDGES: two synchroniser flops, two agreeing samples, then the decision
    localparam int HOST_EDGES = 5;

    localparam int MOVES = 64;
    localparam int WATCHDOG_CLOCKS = 100000;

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
    int ramps = 0;
    int near_cases = 0;
    int expected_count[16];
    bit watching = 1'b0;

    always #5 clk = ~clk;

    // edges since en rose
    int edge_count = 0;
    int done_edge = 0;
    int done_rises = 0;
    int done_fall_edge = 0;
    int done_falls = 0;
    int low_edge = 0;
    int low_rises = 0;
    int releases = 0;
    int strobe_count = 0;
    int strobe_edge[4];
    int release_edge[4];
    int reset_edge[4];
    int move_edge[MOVES];
    int move_code[MOVES];
    int code_moves = 0;
    logic [3:0] trial_code[4];

    always @(posedge clk)
        if (en === 1'b1)
            edge_count++;

    always @(posedge en) begin
        edge_count = 0;
        done_edge = 0;
        done_rises = 0;
        done_fall_edge = 0;
        done_falls = 0;
        low_edge = 0;
        low_rises = 0;
        releases = 0;
        strobe_count = 0;
        code_moves = 0;
    end

    always @(posedge done)
        if (en === 1'b1) begin
            done_edge = edge_count;
            done_rises++;
        end

    always @(negedge done)
        if (en === 1'b1) begin
            done_fall_edge = edge_count;
            done_falls++;
        end

    always @(posedge low)
        if (en === 1'b1) begin
            low_edge = edge_count;
            low_rises++;
        end

    // low is held until en falls
    always @(negedge low) begin
        #0.001;
        if (watching && en === 1'b1) begin
            failures++;
            $display("low fell with en high at %0t", $realtime);
        end
    end

    always @(code)
        if (en === 1'b1) begin
            if (code_moves < MOVES) begin
                move_edge[code_moves] = edge_count;
                move_code[code_moves] = code;
            end
            code_moves++;
        end

    // done falls on the edge that moves the code, so the code never moves under done
    always @(code) begin
        #0.001;
        if (watching && en === 1'b1 && done !== 1'b0) begin
            failures++;
            $display("code moved to %0d with done high at %0t", code, $realtime);
        end
    end

    always @(negedge det_rst)
        if (en === 1'b1) begin
            if (strobe_count < 4)
                release_edge[strobe_count] = edge_count;
            releases++;
        end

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
    always @(therm, code, det_rst, cmp_clk, done, low) begin
        #0.001;
        if (watching && ^{therm, code, det_rst, cmp_clk, done, low} === 1'bx) begin
            unknown_outputs++;
            $display("unknown output at %0t", $realtime);
        end
    end

    always @(negedge clk) begin
        if (watching && ^{therm, code, det_rst, cmp_clk, done, low} === 1'bx) begin
            unknown_outputs++;
            $display("unknown output at %0t", $realtime);
        end
        if (watching && therm !== thermometer(code)) begin
            failures++;
            $display("therm %b against code %0d at %0t", therm, code, $realtime);
        end
        if (watching && en === 1'b0)
            check_parked("en low");
    end

    function automatic logic [14:0] thermometer(input int count);
        return 15'((32'd1 << count) - 1);
    endfunction

    // applied code for a calibrated count and a trim step, halves rounded up
    function automatic int trimmed(input int count, input int step);
        int scaled;
        scaled = $rtoi($floor(count * 10.0 ** (step / 20.0) + 0.5));
        return scaled > 15 ? 15 : scaled;
    endfunction

    function automatic int distance(input int from, input int to);
        return from > to ? from - to : to - from;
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

    task automatic fail(input string name, input string what);
        failures++;
        $display("%s: %s", name, what);
    endtask

    task automatic check_parked(input string where);
        if (therm !== '0 || code !== '0 || done !== 1'b0 || cmp_clk !== 1'b0 || det_rst !== 1'b1
            || low !== 1'b0) begin
            failures++;
            $display("%s: not parked at %0t (therm %b code %0d done %b cmp_clk %b det_rst %b low %b)",
                     where, $realtime, therm, code, done, cmp_clk, det_rst, low);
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

    // threshold halfway between the settled swings of count and count + 1
    task automatic setup_code(input real vdd, input int count);
        real below;
        real above;

        setup(vdd, 0.55, 0.745, 0.0, 1'b1);
        below = dut.loop.settled_swing_v(count);
        above = count < 15 ? dut.loop.settled_swing_v(count + 1) : below + 0.1;
        dut.loop.threshold_v = (below + above) / 2.0;
    endtask

    // en rises 1 to 9 ns after a clock edge, away from both edges
    task automatic raise_en();
        @(posedge clk);
        #($urandom_range(1000, 9000) / 1000.0);
        en = 1'b1;

        // the edge counters restart on en's rise
        #0.001;
    endtask

    // a host pin moves 3 ns after the given edge
    task automatic after_edge(input int at_edge);
        if (edge_count > at_edge) begin
            fail("host pin", $sformatf("edge %0d has passed at %0t", at_edge, $realtime));
        end else begin
            wait (edge_count == at_edge);
            #3;
        end
    endtask

    // walk
    // the moves recorded from index first on go one cell at a time from code from to
    // code to, each RAMP_EDGES after the one before, the first at edge first_step
    task automatic check_walk(input string name, input int first, input int from, input int to,
                              input int first_step);
        int steps;
        int step_code;
        int step_edge;

        steps = distance(from, to);
        for (int k = 0; k < steps; k++) begin
            step_code = from < to ? from + k + 1 : from - k - 1;
            step_edge = first_step + k * RAMP_EDGES;
            if (first + k >= code_moves || first + k >= MOVES)
                fail(name, $sformatf("step %0d to code %0d missing (%0d moves)", k, step_code, code_moves));
            else if (move_code[first + k] != step_code || move_edge[first + k] != step_edge)
                fail(name, $sformatf("step %0d to code %0d at edge %0d, expected code %0d at edge %0d", k,
                                     move_code[first + k], move_edge[first + k], step_code, step_edge));
        end
    endtask

    task automatic check_moves(input string name, input int expected);
        if (code_moves != expected)
            fail(name, $sformatf("%0d code moves, expected %0d", code_moves, expected));
    endtask

    task automatic check_result(input string name, input int applied, input bit low_expected);
        if (code !== 4'(applied) || therm !== thermometer(applied) || done !== 1'b1 || det_rst !== 1'b1
            || cmp_clk !== 1'b0 || low !== low_expected)
            fail(name, $sformatf("code %0d (expected %0d) therm %b done %b det_rst %b cmp_clk %b low %b",
                                 code, applied, therm, done, det_rst, cmp_clk, low));
    endtask

    // automatic search, then the ramp to the trimmed code at step
    task automatic search_trimmed(input string name, input int expected, input int step);
        logic [3:0] kept;
        logic [3:0] trial;
        int         applied;
        int         steps;
        int         first;
        int         last_edge;

        if (near_trip()) begin
            dut.loop.cm_step_enable = 1'b0;
            near_cases++;
        end
        applied = trimmed(expected, step);
        steps = distance(expected, applied);
        last_edge = DONE_EDGE + RAMP_EDGES * steps;

        raise_en();
        repeat (last_edge + 8) @(posedge clk);
        #1;
        searches++;
        if (steps > 0)
            ramps++;
        expected_count[expected]++;

        if (done !== 1'b1 || done_edge != last_edge || done_rises != 1)
            fail(name, $sformatf("done %b at edge %0d (expected %0d), %0d rises", done, done_edge,
                                 last_edge, done_rises));
        check_result(name, applied, expected == 15);
        if (strobe_count != 4)
            fail(name, $sformatf("%0d strobes", strobe_count));

        // sequence of one search
        kept = '0;
        for (int bit_index = 0; bit_index < 4 && bit_index < strobe_count; bit_index++) begin
            trial = kept | (4'b1000 >> bit_index);
            if (move_edge[bit_index] != FIRST_TRIAL_EDGE + bit_index * TRIAL_EDGES
                || release_edge[bit_index] != move_edge[bit_index] + SETTLE_EDGES
                || strobe_edge[bit_index] != move_edge[bit_index] + SETTLE_EDGES + ACQUIRE_EDGES
                || reset_edge[bit_index] != move_edge[bit_index] + TRIAL_EDGES)
                fail(name, $sformatf("trial %0d applied at edge %0d, released at %0d, strobed at %0d, reset at %0d",
                                     bit_index, move_edge[bit_index], release_edge[bit_index],
                                     strobe_edge[bit_index], reset_edge[bit_index]));
            if (trial_code[bit_index] !== trial)
                fail(name, $sformatf("trial %0d strobed code %0d, expected %0d", bit_index,
                                     trial_code[bit_index], trial));
            if (dut.loop.settled_swing_v(trial) < trip_v())
                kept = trial;
        end

        // the last trial refused moves the code at the final edge, and the ramp starts
        // RAMP_EDGES after it
        first = expected % 2 ? 4 : 5;
        if (first == 5 && (move_edge[4] != FINAL_EDGE || move_code[4] != expected))
            fail(name, $sformatf("final code %0d at edge %0d", move_code[4], move_edge[4]));
        check_walk(name, first, expected, applied, FINAL_EDGE + RAMP_EDGES);
        check_moves(name, first + steps);

        if (expected == 15 && low_edge != done_edge)
            fail(name, $sformatf("low at edge %0d, done at %0d", low_edge, done_edge));
        if (expected != 15 && low_rises != 0)
            fail(name, "low rose");

        repeat (20) @(posedge clk);
        #1;
        if (code !== 4'(applied) || therm !== thermometer(applied) || done !== 1'b1
            || low !== (expected == 15))
            fail(name, $sformatf("result not held (code %0d done %b low %b)", code, done, low));
    endtask

    task automatic search(input string name, input int expected);
        search_trimmed(name, expected, $signed(trim));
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

    // manual mode
    // trim is set too and must not apply
    task automatic manual_case(input int count, input int step);
        string name;
        int    last_edge;

        name = $sformatf("manual %0d at trim %0d", count, step);
        setup(1.8, 0.55, 0.745, 0.0, 1'b1);
        man = 1'b1;
        code_in = 4'(count);
        trim = 3'(step);
        last_edge = MANUAL_EDGE + RAMP_EDGES * count + 1;

        raise_en();
        repeat (last_edge + 8) @(posedge clk);
        #1;
        ramps++;
        if (done_edge != last_edge || done_rises != 1)
            fail(name, $sformatf("done at edge %0d (expected %0d), %0d rises", done_edge, last_edge, done_rises));
        check_result(name, count, 1'b0);
        check_walk(name, 0, 0, count, MANUAL_EDGE + RAMP_EDGES);
        check_moves(name, count);
        if (strobe_count != 0 || releases != 0 || low_rises != 0)
            fail(name, $sformatf("%0d strobes, %0d releases, %0d low rises", strobe_count, releases, low_rises));
    endtask

    // a change of the target after done ramps there with done low and no search; the
    // pin moves after edge at_edge and the code walks from the code applied now
    task automatic retarget_after_done(input string name, input int at_edge, input int to,
                                       input logic [2:0] step, input logic [3:0] manual_code);
        int from;
        int first;
        int steps;
        int rises;
        int strobes;
        bit low_before;

        from = code;
        low_before = low;
        first = code_moves;
        rises = done_rises;
        strobes = strobe_count;
        steps = distance(from, to);

        after_edge(at_edge);
        trim = step;
        code_in = manual_code;
        repeat (HOST_EDGES + RAMP_EDGES * steps + 8) @(posedge clk);
        #1;
        ramps++;
        check_result(name, to, low_before);
        check_walk(name, first, from, to, at_edge + HOST_EDGES);
        check_moves(name, first + steps);
        if (done_rises != rises + 1 || done_fall_edge != at_edge + HOST_EDGES
            || done_edge != at_edge + HOST_EDGES + RAMP_EDGES * (steps - 1) + 1)
            fail(name, $sformatf("done fell at edge %0d and rose at %0d, %0d rises", done_fall_edge,
                                 done_edge, done_rises - rises));
        if (strobe_count != strobes)
            fail(name, "strobed again");
    endtask

    // pins that must not move the code: a value that lasts one clock period reaches one
    // sample only (glitch set), or a pin that the mode ignores
    task automatic no_move(input string name, input int at_edge, input logic [2:0] step,
                           input logic [3:0] manual_code, input bit glitch);
        logic [2:0] trim_before;
        logic [3:0] code_in_before;
        int         moves;
        int         falls;

        trim_before = trim;
        code_in_before = code_in;
        moves = code_moves;
        falls = done_falls;
        after_edge(at_edge);
        trim = step;
        code_in = manual_code;
        if (glitch) begin
            #10;
            trim = trim_before;
            code_in = code_in_before;
        end
        repeat (3 * RAMP_EDGES) @(posedge clk);
        #1;
        if (code_moves != moves || done_falls != falls || done !== 1'b1)
            fail(name, $sformatf("%0d moves and %0d done falls", code_moves - moves, done_falls - falls));
    endtask

    real vdds[5] = '{1.62, 1.71, 1.8, 1.89, 1.98};
    real gains[11] = '{0.2, 0.35, 0.45, 0.5, 0.55, 0.6, 0.7, 0.9, 1.3, 2.5, 8.0};
    real offsets[3] = '{-0.03, 0.0, 0.025};
    int  drop_edges[14] = '{1, 2, 3, 5, 7, 8, 9, 10, 16, 23, 29, 30, 31, 32};
    real drop_delays[3] = '{0.5, 3.0, 8.5};

    initial begin
        real below;
        real above;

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
                below = dut.loop.settled_swing_v(count);
                above = count < 15 ? dut.loop.settled_swing_v(count + 1) : below + 0.1;
                sweep_case(vdds[v], 0.55, (below + above) / 2.0, 0.0);
            end

        // en dropped during a search
        foreach (drop_edges[d])
            abort(drop_edges[d], drop_delays[d % 3], d % 2 ? 0.45 : 0.6);

        // en raised before the carrier runs
        setup(1.98, 0.6, 0.745, 0.0, 1'b0);
        search("no carrier", 15);
        if (^{therm, code, det_rst, cmp_clk, done, low} === 1'bx) begin
            failures++;
            $display("no carrier: unknown output");
        end
        dut.loop.carrier = 1'b1;
        repeat (10) @(posedge clk);
        #1;
        if (code !== 4'd15 || done !== 1'b1 || low !== 1'b1) begin
            failures++;
            $display("no carrier: code %0d done %b low %b once the carrier runs, before en is cycled",
                     code, done, low);
        end
        park(3);
        search("carrier started, en cycled", expected_code());
        park(3);

        // every trim at every calibrated code
        for (int step = -4; step < 4; step++)
            for (int count = 0; count < 16; count++) begin
                setup_code(1.8, count);
                trim = 3'(step);
                search_trimmed($sformatf("code %0d at trim %0d", count, step), count, step);
                park(3);
            end
        trim = '0;

        // every manual code, each with a trim that must not apply
        for (int count = 0; count < 16; count++) begin
            manual_case(count, count % 8 - 4);
            park(3);
        end

        // manual code changed after done, up and down, and a glitch
        manual_case(5, 2);
        retarget_after_done("manual 5 to 13 after done", 70, 13, 3'sd2, 4'd13);
        retarget_after_done("manual 13 to 0 after done", 170, 0, 3'sd2, 4'd0);
        no_move("manual glitch after done", 320, 3'sd2, 4'd9, 1'b1);
        no_move("trim moved in manual mode", 360, -3'sd1, 4'd0, 1'b0);
        check_moves("manual after done", 26);
        park(3);
        man = 1'b0;
        code_in = '0;
        trim = '0;

        // trim changed after done, up and down, and a glitch
        setup_code(1.8, 10);
        search("trim after done, at trim 0", 10);
        retarget_after_done("trim 0 to +3 after done", 70, 14, 3'sd3, 4'd0);
        retarget_after_done("trim +3 to -4 after done", 130, 6, -3'sd4, 4'd0);
        no_move("trim glitch after done", 240, 3'sd3, 4'd0, 1'b1);
        no_move("code_in moved in automatic mode", 280, -3'sd4, 4'd12, 1'b0);
        retarget_after_done("trim -4 to 0 after done", 330, 10, 3'sd0, 4'd0);
        park(3);

        // trim and man moved during a search are taken at its end, man never
        setup_code(1.8, 10);
        fork
            search_trimmed("trim and man moved during a search", 10, 2);
            begin
                @(posedge en);
                #0.001;
                after_edge(8);
                trim = 3'sd2;
                man = 1'b1;
                after_edge(18);
                code_in = 4'd3;
            end
        join
        park(3);
        man = 1'b0;
        code_in = '0;
        trim = '0;

        // trim moved late in the search reaches the state machine after done
        setup_code(1.8, 10);
        raise_en();
        after_edge(FINAL_EDGE - 2);
        trim = -3'sd2;
        repeat (80) @(posedge clk);
        #1;
        check_result("trim moved at edge 29", 8, 1'b0);
        if (done_rises != 2 || done_falls != 1 || done_fall_edge != FINAL_EDGE - 2 + HOST_EDGES
            || done_edge != FINAL_EDGE + 2 * RAMP_EDGES + 1)
            fail("trim moved at edge 29", $sformatf("done rose %0d times, fell at %0d, last rose at %0d",
                                                    done_rises, done_fall_edge, done_edge));
        check_walk("trim moved at edge 29", 5, 10, 8, FINAL_EDGE + RAMP_EDGES);
        check_moves("trim moved at edge 29", 7);
        park(3);
        trim = '0;

        // man moved during a manual ramp and during a trim ramp
        setup(1.8, 0.55, 0.745, 0.0, 1'b1);
        man = 1'b1;
        code_in = 4'd6;
        raise_en();
        after_edge(25);
        man = 1'b0;
        repeat (60) @(posedge clk);
        #1;
        check_result("man fell during a manual ramp", 6, 1'b0);
        check_walk("man fell during a manual ramp", 0, 0, 6, MANUAL_EDGE + RAMP_EDGES);
        if (strobe_count != 0 || releases != 0)
            fail("man fell during a manual ramp", "searched");
        park(3);
        code_in = '0;
        setup_code(1.8, 10);
        trim = 3'sd3;
        raise_en();
        after_edge(45);
        man = 1'b1;
        repeat (60) @(posedge clk);
        #1;
        check_result("man rose during a trim ramp", 14, 1'b0);
        check_walk("man rose during a trim ramp", 5, 10, 14, FINAL_EDGE + RAMP_EDGES);
        check_moves("man rose during a trim ramp", 9);
        park(3);
        man = 1'b0;

        // trim moved during a ramp retargets it: up from 10 toward 14, one step, then
        // down to 6 from the step after the new trim is taken
        setup_code(1.8, 10);
        trim = 3'sd3;
        raise_en();
        after_edge(45);
        trim = -3'sd4;
        repeat (80) @(posedge clk);
        #1;
        ramps++;
        check_result("trim retargeted during a ramp", 6, 1'b0);
        check_walk("trim retargeted during a ramp", 5, 10, 11, FINAL_EDGE + RAMP_EDGES);
        check_walk("trim retargeted during a ramp", 6, 11, 6, FINAL_EDGE + 2 * RAMP_EDGES);
        check_moves("trim retargeted during a ramp", 11);
        if (done_rises != 1 || done_edge != FINAL_EDGE + 6 * RAMP_EDGES + 1)
            fail("trim retargeted during a ramp", $sformatf("done at edge %0d, %0d rises", done_edge, done_rises));
        park(3);

        // code_in moved during a manual ramp: up to 4 toward 12, then down to 2
        man = 1'b1;
        code_in = 4'd12;
        raise_en();
        after_edge(40);
        code_in = 4'd2;
        repeat (40) @(posedge clk);
        #1;
        ramps++;
        check_result("code_in retargeted during a ramp", 2, 1'b0);
        check_walk("code_in retargeted during a ramp", 0, 0, 4, MANUAL_EDGE + RAMP_EDGES);
        check_walk("code_in retargeted during a ramp", 4, 4, 2, MANUAL_EDGE + 5 * RAMP_EDGES);
        check_moves("code_in retargeted during a ramp", 6);
        if (done_rises != 1 || done_edge != MANUAL_EDGE + 6 * RAMP_EDGES + 1)
            fail("code_in retargeted during a ramp", $sformatf("done at edge %0d, %0d rises", done_edge,
                                                              done_rises));
        park(3);
        man = 1'b0;
        code_in = '0;
        trim = '0;

        // en dropped during a manual ramp, a trim ramp and a ramp after done, each followed
        // by a whole calibration
        man = 1'b1;
        code_in = 4'd15;
        raise_en();
        after_edge(57);
        #1;
        park(4);
        man = 1'b0;
        code_in = '0;
        setup_code(1.8, 7);
        search("after en fell during a manual ramp", 7);
        park(3);

        setup_code(1.8, 10);
        trim = -3'sd4;
        raise_en();
        after_edge(FINAL_EDGE + 2 * RAMP_EDGES + 4);
        park(4);
        trim = '0;
        setup_code(1.8, 12);
        search("after en fell during a trim ramp", 12);
        after_edge(70);
        trim = -3'sd4;
        after_edge(90);
        park(4);
        trim = '0;
        setup_code(1.8, 3);
        search("after en fell during a ramp after done", 3);
        park(3);

        // low without carrier and at a low supply, held through a trim ramp until en falls
        setup(1.8, 0.55, 0.745, 0.0, 1'b0);
        trim = -3'sd1;
        search("no carrier at trim -1", 15);
        retarget_after_done("no carrier, trim -1 to +2", 90, 15, 3'sd2, 4'd0);
        if (low_rises != 1)
            fail("no carrier, trim -1 to +2", $sformatf("low rose %0d times", low_rises));
        park(3);
        trim = '0;
        setup(1.3, 0.55, 0.745, 0.0, 1'b1);
        if (dut.loop.settled_swing_v(15) >= trip_v())
            fail("supply at 1.3 V", "code 15 reaches the threshold");
        search("supply at 1.3 V", 15);
        retarget_after_done("supply at 1.3 V, trim 0 to -2", 70, 12, -3'sd2, 4'd0);
        if (low !== 1'b1 || low_rises != 1 || low_edge != DONE_EDGE)
            fail("supply at 1.3 V", $sformatf("low %b, rose %0d times, first at edge %0d", low, low_rises,
                                              low_edge));
        park(3);
        trim = '0;

        watching = 1'b0;
        for (int count = 0; count < 16; count++)
            if (expected_count[count] == 0) begin
                failures++;
                $display("code %0d never expected by the sweep", count);
            end

        $display("searches = %0d", searches);
        $display("ramps = %0d", ramps);
        $display("near_threshold_cases = %0d", near_cases);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog, in clock periods
    initial begin
        repeat (WATCHDOG_CLOCKS) @(posedge clk);
        $fatal(1, "watchdog expired after %0d clocks", WATCHDOG_CLOCKS);
    end

endmodule
