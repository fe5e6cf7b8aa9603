// Calibration logic testbench

`timescale 1ns / 1ps

module tb_cal_sar;

    localparam int START_EDGE     = 3;
    localparam int SEARCH_EDGE    = 4;
    localparam int DONE_EDGE      = 10;
    localparam int ABORT_DELAY    = 3;
    localparam int LOAD_DELAY     = 3;
    localparam int RESTART_EDGE   = 5;
    localparam int HALF_PERIOD    = 25;
    localparam int LSB_UV         = 800;
    localparam int LOW_LIMIT_UV   = -50800;
    localparam int HIGH_LIMIT_UV  = 51600;
    localparam logic [5:0] MID_SCALE = 6'b100000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       en = 1'b0;
    logic       cmp;
    logic       trim_load = 1'b0;
    logic [5:0] trim_in = 6'b000000;
    logic [5:0] trim;
    logic [5:0] trim_code;
    logic       mute;
    logic       cmp_en;
    logic       cmp_clk;
    logic       done;

    int         offset_uv = 0;
    logic       decision = 1'bx;
    int         pulses = 0;
    int         checks = 0;
    int         failures = 0;
    int         calibrations = 0;
    int         loads = 0;
    logic [5:0] last_code = MID_SCALE;
    realtime    code_change = 0;
    realtime    pulse_start = 0;

    cal_sar dut (.*);

    always #25 clk = ~clk;

    // Residue at the IF in microvolts, the half-LSB source follows mute
    function automatic int residue_uv(input logic [5:0] code, input logic muted);
        return offset_uv + (63 - 2 * int'(code)) * LSB_UV + (muted ? LSB_UV / 2 : -LSB_UV / 2);
    endfunction

    // Latch decides on the rising cmp_clk and reads unknown while disabled
    always @(posedge cmp_en)
        decision = 1'bx;

    // Time the last change of the code or the half-LSB source
    always @(trim or mute)
        code_change = $realtime;

    // Decide on the rising cmp_clk, which must follow the falling clock after a settled half
    always @(posedge cmp_clk) begin
        check(clk === 1'b0, $sformatf("cmp_clk rose with clk %b", clk));
        check($realtime - code_change >= HALF_PERIOD,
              $sformatf("cmp_clk rose %0.1f ns after the code changed", $realtime - code_change));
        decision = residue_uv(trim, mute) > 0;
        pulse_start = $realtime;
        pulses++;
    end

    // Hold the code through the pulse, which must end with the low half
    always @(negedge cmp_clk) begin
        if (rst_n === 1'b1) begin
            check($realtime - pulse_start == HALF_PERIOD,
                  $sformatf("cmp_clk pulse of %0.1f ns", $realtime - pulse_start));
            check(clk === 1'b1, $sformatf("cmp_clk fell with clk %b", clk));
            check(code_change <= pulse_start, "code changed while cmp_clk was high");
        end
    end

    assign cmp = cmp_en ? decision : 1'bx;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %t: %s", $time, what);
        end
    endtask

    task automatic expect_idle(input logic [5:0] code, input logic done_level, input string label);
        check(trim === code, $sformatf("%s: trim %b, expected %b", label, trim, code));
        check(trim_code === code, $sformatf("%s: trim_code %b, expected %b", label, trim_code, code));
        check(done === done_level, $sformatf("%s: done %b, expected %b", label, done, done_level));
        check(mute === 1'b0, $sformatf("%s: mute %b, expected 0", label, mute));
        check(cmp_en === 1'b0, $sformatf("%s: cmp_en %b, expected 0", label, cmp_en));
        check(cmp_clk === 1'b0, $sformatf("%s: cmp_clk %b, expected 0", label, cmp_clk));
    endtask

    // Check the idle outputs after the rising edge and again in the low half
    task automatic idle_cycle(input logic [5:0] code, input logic done_level, input string label);
        @(posedge clk);
        #1 expect_idle(code, done_level, label);
        @(negedge clk);
        #1 expect_idle(code, done_level, {label, ", low half"});
    endtask

    // Expected code of a rounding search, or the end code out of range
    task automatic check_code(input string label);
        int residue;
        residue = residue_uv(trim, 1'b0);
        if ($isunknown(trim))
            check(1'b0, $sformatf("%s: trim %b is unknown", label, trim));
        else if (offset_uv > HIGH_LIMIT_UV)
            check(trim === 6'd63, $sformatf("%s: trim %0d, expected 63 above range", label, trim));
        else if (offset_uv < LOW_LIMIT_UV)
            check(trim === 6'd0, $sformatf("%s: trim %0d, expected 0 below range", label, trim));
        else
            check(residue >= -LSB_UV && residue <= LSB_UV,
                  $sformatf("%s: trim %0d leaves %0d uV", label, trim, residue));
    endtask

    // Run one calibration, optionally lowering en after edge abort_after
    task automatic calibrate(input int offset, input int abort_after, input string label);
        int   abort_edge;
        int   last_edge;
        int   bit_index;
        int   expected_pulses;
        logic searching;
        logic gated;
        logic aborted;

        offset_uv  = offset;
        abort_edge = abort_after > 0 ? abort_after + ABORT_DELAY : DONE_EDGE + 100;
        aborted    = abort_edge <= DONE_EDGE;
        last_edge  = (aborted ? abort_edge : DONE_EDGE) + 4;
        expected_pulses = aborted ? (abort_edge > SEARCH_EDGE ? abort_edge - SEARCH_EDGE : 0) : 6;

        // Raise en between clock edges
        @(posedge clk);
        #10 en = 1'b1;
        pulses = 0;

        for (int edge_count = 1; edge_count <= last_edge; edge_count++) begin
            @(posedge clk);
            if (edge_count == abort_after)
                #10 en = 1'b0;
            #1 trim_in = 6'(7 * edge_count + offset);
            searching = edge_count >= START_EDGE && edge_count < DONE_EDGE && edge_count < abort_edge;
            gated     = searching && edge_count >= SEARCH_EDGE;

            check(mute === searching, $sformatf("%s: edge %0d mute %b", label, edge_count, mute));
            check(cmp_en === searching, $sformatf("%s: edge %0d cmp_en %b", label, edge_count, cmp_en));
            check(cmp_clk === 1'b0, $sformatf("%s: edge %0d cmp_clk %b", label, edge_count, cmp_clk));
            if (edge_count >= START_EDGE)
                check(done === (!aborted && edge_count >= DONE_EDGE),
                      $sformatf("%s: edge %0d done %b", label, edge_count, done));

            // Trial bit set, lower bits clear
            if (searching && edge_count <= SEARCH_EDGE)
                check(trim === MID_SCALE, $sformatf("%s: edge %0d trim %b", label, edge_count, trim));
            if (searching && edge_count > SEARCH_EDGE) begin
                bit_index = 4 - (edge_count - SEARCH_EDGE - 1);
                check(trim[bit_index] === 1'b1 && (trim & ((6'd1 << bit_index) - 6'd1)) === 6'd0,
                      $sformatf("%s: edge %0d trim %b, trial bit %0d", label, edge_count, trim, bit_index));
            end

            if (aborted && edge_count >= abort_edge)
                check(trim === last_code,
                      $sformatf("%s: edge %0d trim %b after abort, expected %b", label, edge_count, trim, last_code));

            // Readback holds the last finished code until this search ends
            if (!aborted && edge_count >= DONE_EDGE)
                check(trim_code === trim,
                      $sformatf("%s: edge %0d trim_code %b, trim %b", label, edge_count, trim_code, trim));
            else
                check(trim_code === last_code,
                      $sformatf("%s: edge %0d trim_code %b, expected %b", label, edge_count, trim_code, last_code));

            // One comparator pulse in each low half of the search
            @(negedge clk);
            #1;
            check(cmp_clk === gated, $sformatf("%s: low half after edge %0d cmp_clk %b", label, edge_count, cmp_clk));
            check(mute === searching, $sformatf("%s: low half after edge %0d mute %b", label, edge_count, mute));
        end

        check(pulses == expected_pulses,
              $sformatf("%s: %0d cmp_clk pulses, expected %0d", label, pulses, expected_pulses));
        if (!aborted) begin
            check_code(label);
            last_code = trim;
        end
        calibrations++;
    endtask

    // Lower en after done and watch the code hold
    task automatic release_en(input int cycles, input string label);
        logic [5:0] code;
        logic       done_level;
        code       = trim;
        done_level = done;
        @(posedge clk);
        #10 en = 1'b0;
        repeat (cycles)
            idle_cycle(code, done_level, label);
    endtask

    // Load a code while idle, then move trim_in, which the logic must ignore once it has loaded
    task automatic load_idle(input logic [5:0] code, input string label);
        logic [5:0] code_before;
        logic       done_before;
        logic       loaded;
        code_before = trim;
        done_before = done;

        @(posedge clk);
        #10 trim_in = code;
        trim_load = 1'b1;

        for (int edge_count = 1; edge_count <= LOAD_DELAY + 3; edge_count++) begin
            @(posedge clk);
            #1;
            loaded = edge_count >= LOAD_DELAY;
            expect_idle(loaded ? code : code_before, loaded ? 1'b1 : done_before,
                        $sformatf("%s: edge %0d", label, edge_count));
            if (edge_count == LOAD_DELAY)
                trim_in = ~code;
            @(negedge clk);
            #1 expect_idle(loaded ? code : code_before, loaded ? 1'b1 : done_before,
                           $sformatf("%s: low half after edge %0d", label, edge_count));
        end

        #10 trim_load = 1'b0;
        repeat (3)
            idle_cycle(code, 1'b1, {label, ", trim_load low"});
        last_code = code;
        loads++;
    endtask

    // Start a search and raise trim_load after edge load_after, which may come after done
    task automatic load_during_search(input int offset, input int load_after, input logic [5:0] code,
                                      input string label);
        int   load_edge;
        int   expected_pulses;
        logic loaded;
        logic finished;
        logic searching;

        offset_uv = offset;
        load_edge = load_after + LOAD_DELAY;
        expected_pulses = load_edge > DONE_EDGE ? 6 : (load_edge > SEARCH_EDGE ? load_edge - SEARCH_EDGE : 0);

        @(posedge clk);
        #10 en = 1'b1;
        pulses = 0;

        for (int edge_count = 1; edge_count <= load_edge + 3; edge_count++) begin
            @(posedge clk);
            if (edge_count == load_after) begin
                #10 trim_in = code;
                trim_load = 1'b1;
            end
            #1;
            loaded    = edge_count >= load_edge;
            finished  = !loaded && edge_count >= DONE_EDGE;
            searching = !loaded && edge_count >= START_EDGE && edge_count < DONE_EDGE;

            check(mute === searching, $sformatf("%s: edge %0d mute %b", label, edge_count, mute));
            check(cmp_en === searching, $sformatf("%s: edge %0d cmp_en %b", label, edge_count, cmp_en));
            check(cmp_clk === 1'b0, $sformatf("%s: edge %0d cmp_clk %b", label, edge_count, cmp_clk));
            if (loaded) begin
                check(trim === code, $sformatf("%s: edge %0d trim %b, loaded %b", label, edge_count, trim, code));
                check(trim_code === code,
                      $sformatf("%s: edge %0d trim_code %b, loaded %b", label, edge_count, trim_code, code));
                check(done === 1'b1, $sformatf("%s: edge %0d done %b after the load", label, edge_count, done));
            end else if (finished) begin
                check(trim_code === trim,
                      $sformatf("%s: edge %0d trim_code %b, trim %b", label, edge_count, trim_code, trim));
                check(done === 1'b1, $sformatf("%s: edge %0d done %b", label, edge_count, done));
            end else begin
                check(trim_code === last_code,
                      $sformatf("%s: edge %0d trim_code %b, expected %b", label, edge_count, trim_code, last_code));
                if (edge_count >= START_EDGE)
                    check(done === 1'b0, $sformatf("%s: edge %0d done %b", label, edge_count, done));
            end

            @(negedge clk);
            #1;
            check(cmp_clk === (searching && edge_count >= SEARCH_EDGE),
                  $sformatf("%s: low half after edge %0d cmp_clk %b", label, edge_count, cmp_clk));
            check(mute === searching, $sformatf("%s: low half after edge %0d mute %b", label, edge_count, mute));
        end

        check(pulses == expected_pulses,
              $sformatf("%s: %0d cmp_clk pulses, expected %0d", label, pulses, expected_pulses));

        // Neither trim_load nor en falling may start or undo anything
        #10 trim_load = 1'b0;
        repeat (2)
            idle_cycle(code, 1'b1, {label, ", trim_load low"});
        #10 en = 1'b0;
        repeat (3)
            idle_cycle(code, 1'b1, {label, ", en low"});
        last_code = code;
        loads++;
    endtask

    initial begin
        logic searching;

        $timeformat(-9, 0, " ns", 0);
        $display("tb_cal_sar: reset");
        #5 rst_n = 1'b0;
        #1 expect_idle(MID_SCALE, 1'b0, "reset value");
        repeat (3) @(posedge clk);
        #10 rst_n = 1'b1;
        repeat (4) idle_cycle(MID_SCALE, 1'b0, "after reset");

        // Abort before any calibration has finished
        $display("tb_cal_sar: abort after reset");
        calibrate(20000, SEARCH_EDGE + 1, "abort after reset");
        repeat (4) idle_cycle(MID_SCALE, 1'b0, "idle after first abort");

        // Sweep the offset across and beyond the trim range
        $display("tb_cal_sar: offset sweep");
        for (int offset = -70000; offset <= 70000; offset += 350) begin
            calibrate(offset, 0, $sformatf("sweep %0d uV", offset));
            release_en(3, $sformatf("sweep %0d uV hold", offset));
        end

        // Exact decision thresholds and the range limits
        $display("tb_cal_sar: thresholds and limits");
        for (int code = 0; code < 64; code += 7) begin
            calibrate(1600 * code - 50800, 0, $sformatf("threshold of code %0d", code));
            release_en(3, "threshold hold");
        end
        calibrate(LOW_LIMIT_UV, 0, "low limit");
        release_en(3, "low limit hold");
        calibrate(LOW_LIMIT_UV - 1, 0, "below low limit");
        release_en(3, "below low limit hold");
        calibrate(HIGH_LIMIT_UV, 0, "high limit");
        release_en(3, "high limit hold");
        calibrate(HIGH_LIMIT_UV + 1, 0, "above high limit");
        release_en(3, "above high limit hold");

        // en held high after done, then lowered for a long time
        $display("tb_cal_sar: hold after done");
        calibrate(-12345, 0, "hold");
        repeat (40) idle_cycle(last_code, 1'b1, "en high after done");
        release_en(40, "en low after done");

        // Abort at every stage of the search, then calibrate again
        $display("tb_cal_sar: abort and second calibration");
        for (int abort_after = 1; abort_after <= DONE_EDGE - ABORT_DELAY; abort_after++) begin
            calibrate(33333 - 2000 * abort_after, abort_after, $sformatf("abort after edge %0d", abort_after));
            repeat (3) idle_cycle(last_code, 1'b0, $sformatf("idle after abort at edge %0d", abort_after));
            calibrate(-27000 + 1500 * abort_after, 0, $sformatf("second calibration after abort %0d", abort_after));
            release_en(3, "second calibration hold");
        end

        // Reset in the middle of a search, with en still high and a comparator pulse running
        $display("tb_cal_sar: reset during search");
        offset_uv = 7777;
        @(posedge clk);
        #10 en = 1'b1;
        repeat (SEARCH_EDGE + 3) @(posedge clk);
        @(negedge clk);
        #10 check(cmp_clk === 1'b1, $sformatf("before reset: cmp_clk %b", cmp_clk));
        rst_n = 1'b0;
        #1 expect_idle(MID_SCALE, 1'b0, "reset during search");
        repeat (3) idle_cycle(MID_SCALE, 1'b0, "held in reset");
        last_code = MID_SCALE;
        #10 rst_n = 1'b1;
        pulses = 0;
        for (int edge_count = 1; edge_count <= RESTART_EDGE + DONE_EDGE - START_EDGE + 2; edge_count++) begin
            @(posedge clk);
            #1;
            searching = edge_count >= RESTART_EDGE && edge_count < RESTART_EDGE + DONE_EDGE - START_EDGE;
            check(mute === searching, $sformatf("restart after reset: edge %0d mute %b", edge_count, mute));
            check(cmp_clk === 1'b0, $sformatf("restart after reset: edge %0d cmp_clk %b", edge_count, cmp_clk));
            check(done === (edge_count >= RESTART_EDGE + DONE_EDGE - START_EDGE),
                  $sformatf("restart after reset: edge %0d done %b", edge_count, done));
            check(trim_code === (done ? trim : MID_SCALE),
                  $sformatf("restart after reset: edge %0d trim_code %b", edge_count, trim_code));
            @(negedge clk);
            #1 check(cmp_clk === (searching && edge_count >= RESTART_EDGE + SEARCH_EDGE - START_EDGE),
                     $sformatf("restart after reset: low half after edge %0d cmp_clk %b", edge_count, cmp_clk));
        end
        check(pulses == 6, $sformatf("restart after reset: %0d cmp_clk pulses", pulses));
        check_code("restart after reset");
        last_code = trim;
        release_en(3, "restart hold");

        // Load every code from idle, then calibrate and abort around a loaded code
        $display("tb_cal_sar: load while idle");
        for (int code = 0; code < 64; code++)
            load_idle(6'(code), $sformatf("load %0d", code));
        calibrate(-4321, SEARCH_EDGE + 2, "abort after a load");
        repeat (3) idle_cycle(last_code, 1'b0, "idle after abort after a load");
        calibrate(15000, 0, "calibration after a load");
        release_en(3, "calibration after a load hold");

        // Load with en held high after done, which must not start a search
        $display("tb_cal_sar: load with en high after done");
        calibrate(-30000, 0, "before load with en high");
        load_idle(6'b010110, "load with en high");
        repeat (5) idle_cycle(6'b010110, 1'b1, "en still high after the load");
        release_en(3, "en low after the load");

        // Load at every stage of a search, and after it has finished
        $display("tb_cal_sar: load during a search");
        for (int load_after = 1; load_after <= DONE_EDGE; load_after++) begin
            load_during_search(25000 - 4000 * load_after, load_after, 6'(9 * load_after + 3),
                               $sformatf("load after edge %0d", load_after));
            calibrate(-18000 + 3000 * load_after, 0, $sformatf("calibration after load %0d", load_after));
            release_en(3, "calibration after a load during a search hold");
        end

        // en and trim_load raised together: the load wins and no search starts
        $display("tb_cal_sar: en and trim_load together");
        offset_uv = 9000;
        pulses = 0;
        @(posedge clk);
        #10 trim_in = 6'b111000;
        en = 1'b1;
        trim_load = 1'b1;
        repeat (LOAD_DELAY - 1) idle_cycle(last_code, 1'b1, "en and trim_load together, before the load");
        repeat (DONE_EDGE + 2) idle_cycle(6'b111000, 1'b1, "en and trim_load together");
        check(pulses == 0, $sformatf("en and trim_load together: %0d cmp_clk pulses", pulses));
        #10 trim_load = 1'b0;
        en = 1'b0;
        last_code = 6'b111000;
        repeat (3) idle_cycle(last_code, 1'b1, "en and trim_load low again");
        calibrate(-9000, 0, "calibration after en and trim_load together");
        release_en(3, "calibration after en and trim_load together hold");

        // Reset after a load restores mid-scale, and trim_load held through reset loads again
        $display("tb_cal_sar: reset after a load");
        load_idle(6'b000111, "load before reset");
        @(posedge clk);
        #10 rst_n = 1'b0;
        #1 expect_idle(MID_SCALE, 1'b0, "reset after a load");
        trim_in = 6'b101101;
        trim_load = 1'b1;
        repeat (3) idle_cycle(MID_SCALE, 1'b0, "in reset with trim_load high");
        #10 rst_n = 1'b1;
        repeat (RESTART_EDGE - 1) idle_cycle(MID_SCALE, 1'b0, "trim_load high through reset");
        repeat (4) idle_cycle(6'b101101, 1'b1, "load after reset");
        #10 trim_load = 1'b0;
        last_code = 6'b101101;
        calibrate(2500, 0, "calibration after the load after reset");
        release_en(3, "calibration after the load after reset hold");

        $display("tb_cal_sar: %0d calibrations, %0d loads, %0d checks", calibrations, loads, checks);
        $display("failures = %0d", failures);
        if (failures > 0)
            $fatal(1, "calibration logic bench failed");
        $finish;
    end

endmodule
