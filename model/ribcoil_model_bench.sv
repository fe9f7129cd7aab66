`timescale 1ns / 1ps

module ribcoil_model_bench;

    localparam int CELLS = 15;
    localparam real DONE_LIMIT_NS = 1000.0;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       man = 1'b0;
    logic [3:0] code_in = '0;
    logic [2:0] trim = '0;
    logic       done;
    logic       low;
    logic [3:0] code;
    real        coil_dbm;
    real        pad_swing_v;

    ribcoil_model dut (.*);

    always #5 clk = ~clk;

    // corner parameters, one "name index value value" line each
    task automatic load_parameters(input string path);
        int    file;
        int    fields;
        int    index;
        real   first;
        real   second;
        // Icarus reads %s into a packed vector only
        logic [8*32-1:0] name;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        while (!$feof(file)) begin
            fields = $fscanf(file, "%s %d %f %f\n", name, index, first, second);
            if (fields == 0 || fields == -1)
                break;
            if (fields != 4)
                $fatal(1, "%s: unreadable line at %0s", path, name);
            case (name)
                "vdd": dut.loop.vdd = first;
                "switch": begin
                    dut.loop.switch_re[index] = first;
                    dut.loop.switch_im[index] = second;
                end
                "pad": begin
                    dut.loop.pad_re[index] = first;
                    dut.loop.pad_im[index] = second;
                end
                "input_siemens": dut.loop.input_siemens[index] = first;
                "part_count": dut.loop.part_count = $rtoi(first);
                "part_threshold_v": dut.loop.part_threshold_v = first;
                "part_array_mw": dut.loop.part_array_mw = first;
                "enabled": begin
                    dut.loop.enabled_re[index] = first;
                    dut.loop.enabled_im[index] = second;
                end
                "parked": begin
                    dut.loop.parked_re[index] = first;
                    dut.loop.parked_im[index] = second;
                end
                "coil": begin
                    dut.loop.coil_re = first;
                    dut.loop.coil_im = second;
                end
                "threshold_v": dut.loop.threshold_v = first;
                "offset_v": dut.loop.offset_v = first;
                "tau_couple_ns": dut.loop.tau_couple_ns = first;
                "tau_pad_ns": dut.loop.tau_pad_ns = first;
                "cm_gain": dut.loop.cm_gain = first;
                "switch_mean_v": dut.loop.switch_mean_v = first;
                "buffer_mw": dut.loop.buffer_mw = first;
                "static_mw": dut.loop.static_mw = first;
                "drive_cell_mw": dut.loop.drive_cell_mw = first;
                "switch_supply_cell_mw": dut.loop.switch_supply_cell_mw = first;
                "array_pf": dut.loop.array_pf = first;
                default: $fatal(1, "%s: unknown parameter %0s", path, name);
            endcase
        end
        $fclose(file);
    endtask

    // code 0 has no coil power and is written as -200 dBm, so a plot skips it
    task automatic write_sweep(input string path);
        int file;
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "cannot write %s", path);
        $fdisplay(file, "code,coil_dbm,pad_swing_v,supply_mw,eff_pct");
        for (int count = 0; count <= CELLS; count++)
            $fdisplay(file, "%0d,%0.4f,%0.5f,%0.3f,%0.3f", count, dut.loop.coil_power_dbm(count),
                      dut.loop.settled_swing_v(count), dut.loop.supply_mw(count),
                      dut.loop.efficiency_pct(count));
        $fclose(file);
    endtask

    initial begin
        string   path;
        int      probe;
        real     smallest;
        real     rise;
        realtime enabled;

        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "no +parameters file");
        load_parameters(path);
        dut.loop.apply_phasors();

        if ($value$plusargs("sweep=%s", path))
            write_sweep(path);

        smallest = 1.0e9;
        for (int count = 1; count < CELLS; count++) begin
            rise = dut.loop.coil_power_dbm(count + 1) - dut.loop.coil_power_dbm(count);
            if (rise < smallest)
                smallest = rise;
        end
        $display("min_step_db = %0.6f", smallest);
        $display("coil_dbm = %0.6f", dut.loop.coil_power_dbm(CELLS));
        $display("pad_swing_v = %0.6f", dut.loop.settled_swing_v(CELLS));
        $display("psupply_mw = %0.6f", dut.loop.supply_mw(CELLS));
        $display("eff_pct = %0.6f", dut.loop.efficiency_pct(CELLS));
        $display("charge_sharing_scale = %0.6f", dut.loop.charge_sharing_scale);
        if ($value$plusargs("probe=%d", probe)) begin
            $display("probe_coil_dbm = %0.6f", dut.loop.coil_power_dbm(probe));
            $display("probe_pad_swing_v = %0.6f", dut.loop.settled_swing_v(probe));
            $display("probe_psupply_mw = %0.6f", dut.loop.supply_mw(probe));
            $display("probe_eff_pct = %0.6f", dut.loop.efficiency_pct(probe));
        end

        // calibration, en rising between clock edges
        repeat (3) @(posedge clk);
        #3 en = 1'b1;
        enabled = $realtime;
        fork
            wait (done === 1'b1);
            #(DONE_LIMIT_NS) $fatal(1, "done did not rise within %0.0f ns", DONE_LIMIT_NS);
        join_any
        disable fork;
        $display("t_done_ns = %0.3f", $realtime - enabled);
        repeat (2) @(posedge clk);
        #1;
        $display("cal_code = %0d", code);
        $display("cal_dbm = %0.6f", coil_dbm);
        $finish;
    end

endmodule
