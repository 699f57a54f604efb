`timescale 1ns / 1ps

// Self-checking testbench of pontune_cal around a behavioural master: the comparator decides
// Vo > Vb exactly when the trial code on selector M is above the code that the master would trim to.
module logic_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       recal = 1'b0;
    logic       tm = 1'b0;
    logic [5:0] code_in = 6'd0;
    logic       decision;
    logic [5:0] code, master_code;
    logic       busy, reset_phase, integrate, strobe;

    int target = 36;
    int failures = 0;
    int unknown_outputs = 0;
    int integrations = 0;
    int runs = 0;
    logic [5:0] sampled_code;

    pontune_cal dut (.*);

    always #500 clk = ~clk;

    // behavioural master and comparator, decided at the strobe
    always @(posedge strobe) sampled_code = master_code;
    assign decision = strobe && (int'(sampled_code) > target);

    always @(posedge integrate) integrations++;
    always @(posedge busy) runs++;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %0t ns: %s", $time, what);
        end
    endtask

    task automatic count_unknown(input string when);
        logic [19:0] outputs;
        outputs = {code, master_code, busy, reset_phase, integrate, strobe};
        for (int i = 0; i < 20; i++) begin
            if ($isunknown(outputs[i])) begin
                unknown_outputs++;
                $display("UNKNOWN %s: output bit %0d", when, i);
            end
        end
    endtask

    // Cycles from a request edge to the fall of BUSY, counted on rising clock edges.
    task automatic run_and_count(output int cycles);
        cycles = 0;
        do begin
            @(posedge clk);
            #1 cycles++;
        end while (!(cycles > 3 && !busy) && cycles < 60);
    endtask

    // integrate must be high for exactly one period
    time rise_time = 0;
    always @(posedge integrate) rise_time = $time;
    always @(negedge integrate) if (rise_time > 0) check($time - rise_time == 1000, "integrate is not one period wide");

    initial begin
        int cycles;

        // reset with every output known after two clock edges
        #2_100;
        count_unknown("in reset");
        check(code == 6'd32, "the filter code is not mid-scale in reset");
        check(!busy, "BUSY is asserted in reset");

        // power-up calibration, RST_N released between clock edges
        #10_000;
        @(negedge clk);
        #200 rst_n = 1'b1;
        run_and_count(cycles);
        check(cycles == 30, $sformatf("power-up calibration took %0d cycles, not 30", cycles));
        check(code == 6'(target), $sformatf("code %0d after calibration, expected %0d", code, target));
        check(integrations == 6, $sformatf("%0d integrations, expected 6", integrations));
        count_unknown("after calibration");

        // every target code, by RECAL pulses of two cycles
        for (int wanted = 0; wanted < 64; wanted += 7) begin
            target = wanted;
            @(negedge clk);
            recal = 1'b1;
            repeat (2) @(negedge clk);
            recal = 1'b0;
            run_and_count(cycles);
            repeat (4) @(negedge clk);
            check(code == 6'(wanted), $sformatf("code %0d after calibration, expected %0d", code, wanted));
        end
        target = 63;
        @(negedge clk) recal = 1'b1;
        repeat (2) @(negedge clk);
        recal = 1'b0;
        run_and_count(cycles);
        repeat (4) @(negedge clk);
        check(code == 6'd63, "code 63 not reached");

        // RECAL held high past the end of a run starts no second run
        target = 20;
        runs = 0;
        @(negedge clk) recal = 1'b1;
        repeat (40) @(negedge clk);
        check(runs == 1, $sformatf("RECAL held high started %0d runs", runs));
        check(!busy, "BUSY still asserted with RECAL held high");
        recal = 1'b0;
        repeat (4) @(negedge clk);

        // a new edge during a calibration is ignored
        target = 10;
        runs = 0;
        @(negedge clk) recal = 1'b1;
        repeat (2) @(negedge clk);
        recal = 1'b0;
        repeat (8) @(negedge clk);
        recal = 1'b1;
        repeat (2) @(negedge clk);
        recal = 1'b0;
        repeat (40) @(negedge clk);
        check(runs == 1, $sformatf("a RECAL during calibration started %0d runs", runs));
        check(code == 6'd10, "code wrong after an ignored RECAL");

        // test mode forces the filter code and reads it back
        tm = 1'b1;
        code_in = 6'd0;
        #100;
        check(code == 6'd0, "TM does not force code 0");
        code_in = 6'd63;
        #100;
        check(code == 6'd63, "TM does not force code 63");
        tm = 1'b0;
        #100;
        check(code == 6'd10, "leaving TM does not restore the calibrated code");

        // reset during a calibration
        @(negedge clk) recal = 1'b1;
        repeat (6) @(negedge clk);
        rst_n = 1'b0;
        #1;
        count_unknown("reset during calibration");
        check(!busy && !integrate && reset_phase, "reset does not stop a calibration at once");
        recal = 1'b0;

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #2_000_000;
        $display("FAIL: time-out");
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
