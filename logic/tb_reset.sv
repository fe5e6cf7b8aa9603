// Calibration logic reset test

`timescale 1ns / 1ps

module tb_reset;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       en = 1'bx;
    logic       cmp = 1'bx;
    logic       trim_load = 1'bx;
    logic [5:0] trim_in = 6'bxxxxxx;
    logic [5:0] trim;
    logic [5:0] trim_code;
    logic       mute;
    logic       cmp_en;
    logic       cmp_clk;
    logic       done;

    localparam logic [2:0] LEVELS = 3'b10x;

    logic [15:0] outputs;
    int         checks = 0;
    int         unknowns = 0;

    cal_sar dut (.*);

    always #25 clk = ~clk;

    assign outputs = {trim_code, done, cmp_clk, cmp_en, mute, trim};

    task automatic count_unknowns(input string label);
        int missed;
        missed = 0;
        checks++;
        for (int index = 0; index < $bits(outputs); index++)
            if ($isunknown(outputs[index]))
                missed++;
        if (missed > 0) begin
            unknowns += missed;
            $display("UNKNOWN at %t: %s, outputs %b (trim_code done cmp_clk cmp_en mute trim)", $time, label, outputs);
        end
    endtask

    // Check on both clock phases
    task automatic run_cycles(input int cycles, input string label);
        repeat (cycles) begin
            @(posedge clk);
            #1 count_unknowns(label);
            @(negedge clk);
            #1 count_unknowns(label);
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // Outputs must start unknown, or the test shows nothing
        $display("tb_reset: clock running, reset and inputs unknown");
        #1;
        if (outputs !== 16'bx)
            $fatal(1, "outputs %b are known before reset, so the test can't see reset clear them", outputs);
        repeat (3) @(posedge clk);

        // Assert reset between clock edges with every input but the clock unknown
        $display("tb_reset: reset asserted with en, cmp, trim_load and trim_in unknown");
        #10 rst_n = 1'b0;
        #1 count_unknowns("reset asserted");
        run_cycles(4, "in reset, inputs unknown");

        // Drive every mix of unknown and known inputs during reset
        $display("tb_reset: en, cmp, trim_load and trim_in through x, 0 and 1 in reset");
        for (int en_index = 0; en_index < 3; en_index++)
            for (int cmp_index = 0; cmp_index < 3; cmp_index++)
                for (int load_index = 0; load_index < 3; load_index++) begin
                    en        = LEVELS[en_index];
                    cmp       = LEVELS[cmp_index];
                    trim_load = LEVELS[load_index];
                    trim_in   = {3{LEVELS[(en_index + load_index) % 3], LEVELS[cmp_index]}};
                    run_cycles(1, $sformatf("in reset, en %b cmp %b trim_load %b trim_in %b",
                                            en, cmp, trim_load, trim_in));
                end

        // Release with en and trim_load low, comparator and trim_in still unknown
        $display("tb_reset: release with en and trim_load low, cmp and trim_in unknown");
        en        = 1'b0;
        cmp       = 1'bx;
        trim_load = 1'b0;
        trim_in   = 6'bxxxxxx;
        #10 rst_n = 1'b1;
        run_cycles(10, "after reset, en and trim_load low");

        // Load a known code, then let trim_in go unknown again
        $display("tb_reset: load after reset");
        trim_in   = 6'b011010;
        trim_load = 1'b1;
        run_cycles(5, "load after reset");
        trim_in = 6'bxxxxxx;
        run_cycles(2, "trim_load high after the load, trim_in unknown");
        trim_load = 1'b0;
        run_cycles(3, "idle after the load");

        // Abort the first search, which restores the code kept since reset
        $display("tb_reset: abort after reset");
        en  = 1'b1;
        cmp = 1'b1;
        run_cycles(4, "search after reset");
        en = 1'b0;
        run_cycles(5, "abort after reset");

        // Calibrate with a known comparator
        $display("tb_reset: calibration after reset");
        en = 1'b1;
        for (int cycle = 0; cycle < 30; cycle++) begin
            cmp = cycle % 3 == 0;
            run_cycles(1, "calibration after reset");
        end
        en  = 1'b0;
        cmp = 1'bx;
        run_cycles(6, "idle after calibration");

        // Load in the middle of a search
        $display("tb_reset: load during a search");
        en  = 1'b1;
        cmp = 1'b0;
        run_cycles(5, "search before the load");
        trim_in   = 6'b100101;
        trim_load = 1'b1;
        run_cycles(5, "load during a search");
        trim_in   = 6'bxxxxxx;
        trim_load = 1'b0;
        en        = 1'b0;
        cmp       = 1'bx;
        run_cycles(4, "idle after the load during a search");

        // Reset again in the middle of a search, during a comparator pulse
        $display("tb_reset: reset during a search");
        en  = 1'b1;
        cmp = 1'b1;
        run_cycles(6, "search before reset");
        #10;
        if (cmp_clk !== 1'b1)
            $fatal(1, "cmp_clk is %b, so the test can't reset during a comparator pulse", cmp_clk);
        rst_n     = 1'b0;
        en        = 1'bx;
        cmp       = 1'bx;
        trim_load = 1'bx;
        #1 count_unknowns("reset during search");
        run_cycles(4, "in reset after search");

        // Release with en high, so a calibration starts at once
        $display("tb_reset: release with en high");
        en        = 1'b1;
        cmp       = 1'b0;
        trim_load = 1'b0;
        #10 rst_n = 1'b1;
        run_cycles(30, "calibration after second reset");

        // Reset and release with trim_load high, so a load follows at once
        $display("tb_reset: release with trim_load high");
        rst_n     = 1'b0;
        en        = 1'bx;
        trim_load = 1'bx;
        run_cycles(3, "third reset");
        en        = 1'b0;
        trim_load = 1'b1;
        trim_in   = 6'b110011;
        #10 rst_n = 1'b1;
        run_cycles(8, "load after third reset");

        $display("tb_reset: %0d checks", checks);
        $display("reset_unknowns = %0d", unknowns);
        if (unknowns > 0)
            $fatal(1, "outputs unknown after reset");
        $finish;
    end

endmodule
