`timescale 1ns / 1ps

module ribcoil_cal_reset_tb;

    localparam realtime DONE_NS = 320.0;
    localparam realtime MANUAL_NS = 40.0;
    localparam realtime RAMP_NS = 100.0;
    localparam int WATCHDOG_CLOCKS = 50000;

    logic        clk = 1'b0;
    logic        en = 1'bx;
    logic        cmp = 1'b0;
    logic        man = 1'b0;
    logic [3:0]  code_in = '0;
    logic [2:0]  trim = '0;
    logic [14:0] therm;
    logic [3:0]  code;
    logic        det_rst;
    logic        cmp_clk;
    logic        done;
    logic        low;

    int unknown_outputs = 0;
    int failures = 0;
    int calibrations = 0;
    int strobes = 0;
    bit watching = 1'b0;
    int limit_code = 15;
    realtime strobe_rise = 0.0;
    realtime done_rise = 0.0;

    ribcoil_cal dut (.*);

    always #5 clk = ~clk;

    // comparator latch stand-in
    // cmp stays high while the trial code is at or below limit_code, and it changes
    // 2 ns after the strobe so that a decision taken on the wrong edge is caught.
    always @(posedge cmp_clk) begin
        cmp <= #2 code <= 4'(limit_code);
        strobe_rise = $realtime;
        strobes++;
    end

    // strobe width
    // a strobe cut short by en falling is legal and is not checked.
    always @(negedge cmp_clk)
        if (watching && en === 1'b1 && $realtime - strobe_rise != 10.0) begin
            failures++;
            $display("strobe of %0.3f ns at %0t", $realtime - strobe_rise, $realtime);
        end

    always @(posedge done) done_rise = $realtime;

    // unknown outputs
    // reduction XOR is used because $isunknown on this concatenation reports known
    // values as unknown in this Icarus release.
    // the change check waits 1 ps so that it sees each time step settled, because the
    // outputs pass through several delta cycles when en falls.
    always @(therm, code, det_rst, cmp_clk, done, low) begin
        #0.001;
        if (watching && ^{therm, code, det_rst, cmp_clk, done, low} === 1'bx) begin
            unknown_outputs++;
            $display("unknown output at %0t", $realtime);
        end
    end

    always @(negedge clk)
        if (watching && ^{therm, code, det_rst, cmp_clk, done, low} === 1'bx) begin
            unknown_outputs++;
            $display("unknown output at %0t", $realtime);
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
        #1 check_parked("en low");
    endtask

    task automatic raise_en(input int limit);
        limit_code = limit;
        strobes = 0;
        #($urandom_range(0, 9990) / 1000.0);
        en = 1'b1;
    endtask

    // host pins unknown while parked, then set a clock period before en rises
    task automatic unknown_pins(input int cycles);
        man = 1'bx;
        code_in = 'x;
        trim = 'x;
        repeat (cycles) @(posedge clk);
        #1 check_parked("host pins unknown");
        man = 1'b0;
        code_in = '0;
        trim = '0;
    endtask

    // a manual_code of -1 runs a search at the trim step, 0 to 15 a manual ramp to that code
    task automatic run_mode(input int limit, input int step, input int manual_code);
        realtime start;
        realtime took;
        realtime due;
        int      applied;
        int      expected_strobes;
        bit      low_expected;

        man = manual_code >= 0;
        code_in = manual_code >= 0 ? 4'(manual_code) : 4'(limit);
        trim = 3'(step);
        if (manual_code >= 0) begin
            applied = manual_code;
            due = MANUAL_NS + RAMP_NS * applied;
            expected_strobes = 0;
            low_expected = 1'b0;
        end else begin
            applied = trimmed(limit, step);
            due = DONE_NS + RAMP_NS * (applied > limit ? applied - limit : limit - applied);
            expected_strobes = 4;
            low_expected = limit == 15;
        end

        #($urandom_range(10, 9990) / 1000.0);
        raise_en(limit);
        start = $realtime;
        repeat ($rtoi(due / 10.0) + 8) @(posedge clk);
        took = done_rise - start;

        if (done !== 1'b1 || took > due || took < due - 20.0) begin
            failures++;
            $display("limit %0d trim %0d manual %0d: done %b after %0.3f ns, due by %0.1f ns", limit, step,
                     manual_code, done, took, due);
        end
        if (strobes != expected_strobes) begin
            failures++;
            $display("limit %0d trim %0d manual %0d: %0d strobes", limit, step, manual_code, strobes);
        end
        if (code !== 4'(applied) || therm !== thermometer(applied) || det_rst !== 1'b1 || cmp_clk !== 1'b0
            || low !== low_expected) begin
            failures++;
            $display("limit %0d trim %0d manual %0d: code %0d therm %b det_rst %b cmp_clk %b low %b", limit,
                     step, manual_code, code, therm, det_rst, cmp_clk, low);
        end

        repeat (20) @(posedge clk);
        #1;
        if (code !== 4'(applied) || therm !== thermometer(applied) || done !== 1'b1
            || strobes != expected_strobes || low !== low_expected) begin
            failures++;
            $display("limit %0d trim %0d manual %0d: result not held", limit, step, manual_code);
        end
        calibrations++;
    endtask

    task automatic calibrate(input int limit);
        run_mode(limit, 0, -1);
    endtask

    task automatic abort(input int limit, input int wait_ns);
        raise_en(limit);
        #($urandom_range(30, wait_ns));
        park(3);
    endtask

    initial begin
        // reset from unknown
        #12.5;
        watching = 1'b1;
        park(4);

        // every threshold
        for (int limit = 0; limit < 16; limit++) begin
            calibrate(limit);
            park(5);
        end

        // en dropped during a search
        for (int trial = 0; trial < 8; trial++) begin
            abort(trial % 16, 300);
            calibrate(15 - trial);
            park(2);
        end

        // every trim at four limits, both ends held
        for (int step = -4; step < 4; step++)
            for (int limit = 0; limit < 16; limit++)
                if (limit < 2 || limit == 10 || limit == 15) begin
                    run_mode(limit, step, -1);
                    park(3);
                    unknown_pins(3);
                end

        // every manual code, with a trim that must not apply
        for (int count = 0; count < 16; count++) begin
            run_mode(15 - count, count % 8 - 4, count);
            park(4);
            unknown_pins(2);
        end

        // en dropped during a manual ramp and during a trim ramp
        for (int trial = 0; trial < 4; trial++) begin
            man = 1'b1;
            code_in = 4'd15;
            abort(3, 1500);
            man = 1'b0;
            code_in = '0;
            trim = 3'sd3;
            abort(5, 560);
            trim = '0;
            calibrate(trial + 6);
            park(2);
        end

        // carrier absent at enable, then en cycled
        calibrate(15);
        park(3);
        calibrate(10);
        park(3);

        watching = 1'b0;
        if (calibrations != 78)
            $fatal(1, "%0d of 78 calibrations ran", calibrations);
        $display("calibrations = %0d", calibrations);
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
