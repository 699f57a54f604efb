`timescale 1ns / 1ps

// Self-checking testbench of pontune_cal around a behavioural master and comparator that answer
// from a table of 64 comparator bits, either the model's table of a corner or a plain threshold.
module logic_tb;

    // The StrongARM's decision is valid 155 to 245 ns after the strobe rises. Outside that window
    // it reads as unknown, so logic that samples it early or late loses its bits.
    localparam int DECISION_NS = 245;
    localparam string TABLES = "benches/logic_tables";

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       recal = 1'b0;
    logic       tm = 1'b0;
    logic [5:0] code_in = 6'd0;
    logic       decision;
    logic [5:0] code, master_code;
    logic       busy, reset_phase, integrate, strobe;

    string corners[3] = '{"tt", "slow_cold", "fast_hot"};
    int failures = 0;
    int unknown_outputs = 0;
    int integrations = 0;
    int runs = 0;

    pontune_cal dut (.*);

    always #500 clk = ~clk;

    // behavioural master and comparator
    logic       comparator [64];
    logic [5:0] sampled_code;
    logic       decided = 1'b0;

    always @(posedge strobe) begin
        sampled_code = master_code;
        decided = 1'b0;
        #(DECISION_NS) decided = strobe;
    end

    always @(negedge strobe) decided = 1'b0;

    assign decision = decided ? comparator[sampled_code] : 1'bx;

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

    // the search must land on the target when Vo passes Vb above it
    task automatic set_threshold(input int target);
        for (int c = 0; c < 64; c++) comparator[c] = (c > target);
    endtask

    // Words 0 to 63 hold the comparator bits and word 64 the code that the model trims to.
    task automatic load_table(input string corner, output bit ok, output logic [5:0] trimmed);
        string path;
        int file;
        logic [5:0] words [65];

        path = {TABLES, "/", corner, ".mem"};
        ok = 1'b0;
        trimmed = 'x;
        file = $fopen(path, "r");
        if (file == 0) begin
            check(1'b0, {"no table ", path});
            return;
        end
        $fclose(file);

        foreach (words[i]) words[i] = 'x;
        $readmemb(path, words);
        for (int c = 0; c < 64; c++) begin
            if ($isunknown(words[c]) || words[c] > 6'd1) begin
                check(1'b0, $sformatf("%s: comparator bit %0d is not 0 or 1", path, c));
                return;
            end
            comparator[c] = words[c][0];
        end
        if ($isunknown(words[64])) begin
            check(1'b0, {path, ": no model trim"});
            return;
        end
        trimmed = words[64];
        ok = 1'b1;
    endtask

    task automatic recal_pulse();
        @(negedge clk) recal = 1'b1;
        repeat (2) @(negedge clk);
        recal = 1'b0;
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
        bit ok;
        logic [5:0] trimmed;

        // reset with every output known after two clock edges
        set_threshold(36);
        #2_100;
        count_unknown("in reset");
        check(code == 6'd32, "the filter code is not mid-scale in reset");
        check(!busy, "BUSY is asserted in reset");

        // power-up calibration on each corner's table, RST_N released between clock edges
        foreach (corners[n]) begin
            load_table(corners[n], ok, trimmed);
            if (!ok) continue;

            rst_n = 1'b0;
            #10_000;
            check(code == 6'd32 && !busy, {corners[n], ": reset does not restore mid-scale"});
            integrations = 0;
            @(negedge clk);
            #200 rst_n = 1'b1;
            run_and_count(cycles);
            check(cycles == 30, $sformatf("%s: power-up calibration took %0d cycles, not 30", corners[n], cycles));
            check(integrations == 6, $sformatf("%s: %0d integrations, expected 6", corners[n], integrations));
            check(code == trimmed, $sformatf("%s: code %0d after calibration, model trim %0d", corners[n], code, trimmed));
            $display("corner %s: model trim %0d, code found %0d", corners[n], trimmed, code);
            count_unknown({"after calibration at ", corners[n]});
        end

        // every target code, by RECAL pulses of two cycles
        for (int wanted = 0; wanted < 64; wanted++) begin
            set_threshold(wanted);
            recal_pulse();
            run_and_count(cycles);
            repeat (4) @(negedge clk);
            check(code == 6'(wanted), $sformatf("code %0d after calibration, expected %0d", code, wanted));
        end

        // RECAL held high past the end of a run starts no second run
        set_threshold(20);
        runs = 0;
        @(negedge clk) recal = 1'b1;
        repeat (40) @(negedge clk);
        check(runs == 1, $sformatf("RECAL held high started %0d runs", runs));
        check(!busy, "BUSY still asserted with RECAL held high");
        check(code == 6'd20, "code wrong with RECAL held high");
        recal = 1'b0;
        repeat (4) @(negedge clk);

        // a new edge during a calibration is ignored
        set_threshold(10);
        runs = 0;
        recal_pulse();
        repeat (8) @(negedge clk);
        recal_pulse();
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
        #10_000_000;
        $display("FAIL: time-out");
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
