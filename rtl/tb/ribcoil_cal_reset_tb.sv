`timescale 1ns / 1ps

module ribcoil_cal_reset_tb;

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
    always @(therm, code, det_rst, cmp_clk, done) begin
        #0.001;
        if (watching && ^{therm, code, det_rst, cmp_clk, done} === 1'bx) begin
            unknown_outputs++;
            $display("unknown output at %0t", $realtime);
        end
    end

    always @(negedge clk)
        if (watching && ^{therm, code, det_rst, cmp_clk, done} === 1'bx) begin
            unknown_outputs++;
            $display("unknown output at %0t", $realtime);
        end

    function automatic logic [14:0] thermometer(input int count);
        return 15'((32'd1 << count) - 1);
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
        #1 check_parked("en low");
    endtask

    task automatic raise_en(input int limit);
        limit_code = limit;
        strobes = 0;
        #($urandom_range(0, 9990) / 1000.0);
        en = 1'b1;
    endtask

    task automatic calibrate(input int limit);
        realtime start;
        realtime took;

        raise_en(limit);
        start = $realtime;
        repeat (40) @(posedge clk);
        took = done_rise - start;

        if (done !== 1'b1 || took <= 0.0 || took > 320.0 || took < 300.0) begin
            failures++;
            $display("limit %0d: done %b after %0.3f ns", limit, done, took);
        end
        if (strobes != 4) begin
            failures++;
            $display("limit %0d: %0d strobes", limit, strobes);
        end
        if (code !== 4'(limit) || therm !== thermometer(limit) || det_rst !== 1'b1 || cmp_clk !== 1'b0) begin
            failures++;
            $display("limit %0d: code %0d therm %b det_rst %b cmp_clk %b", limit, code, therm, det_rst,
                     cmp_clk);
        end

        repeat (20) @(posedge clk);
        #1;
        if (code !== 4'(limit) || therm !== thermometer(limit) || done !== 1'b1 || strobes != 4) begin
            failures++;
            $display("limit %0d: result not held", limit);
        end
        calibrations++;
    endtask

    task automatic abort(input int limit);
        raise_en(limit);
        #($urandom_range(30, 300));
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
            abort(trial % 16);
            calibrate(15 - trial);
            park(2);
        end

        // carrier absent at enable, then en cycled
        calibrate(15);
        park(3);
        calibrate(10);
        park(3);

        watching = 1'b0;
        if (calibrations != 26)
            $fatal(1, "only %0d of 26 calibrations ran", calibrations);
        $display("calibrations = %0d", calibrations);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #50000;
        $fatal(1, "watchdog expired at %0t", $realtime);
    end

endmodule
