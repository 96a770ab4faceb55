// ============================================================================
// tomet_health_reset_tb.sv    health test outputs known after reset
// ============================================================================

`timescale 1ns / 1ps

module tomet_health_reset_tb;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    logic clk          = 1'b0;
    logic rst_n        = 1'bx;
    logic sample_valid = 1'bx;
    logic sample       = 1'bx;
    logic rct_alarm;
    logic apt_alarm;
    logic alarm;

    tomet_health dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .sample_valid (sample_valid),
        .sample       (sample),
        .rct_alarm    (rct_alarm),
        .apt_alarm    (apt_alarm),
        .alarm        (alarm)
    );

    always #5 clk = ~clk;

    // ------------------------------------------------------------------------
    // Output watch
    // ------------------------------------------------------------------------
    // Every output is read at each falling clock edge once reset has been
    // asserted, and every unknown bit is counted.

    bit watching        = 1'b0;
    int unknown_outputs = 0;
    int reads           = 0;

    always @(negedge clk) begin
        if (watching) begin
            reads = reads + 1;
            if ($isunknown(rct_alarm)) unknown_outputs = unknown_outputs + 1;
            if ($isunknown(apt_alarm)) unknown_outputs = unknown_outputs + 1;
            if ($isunknown(alarm))     unknown_outputs = unknown_outputs + 1;
            if ($isunknown({rct_alarm, apt_alarm, alarm}) && unknown_outputs <= 9)
                $display("  unknown output at %0t: %b%b%b", $time, rct_alarm, apt_alarm, alarm);
        end
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    int unsigned random_state = 32'd7;

    function automatic int unsigned random_word();
        random_state = random_state ^ (random_state << 13);
        random_state = random_state ^ (random_state >> 17);
        random_state = random_state ^ (random_state << 5);
        return random_state;
    endfunction

    task automatic random_cycles(int cycles);
        int unsigned word;
        repeat (cycles) begin
            @(negedge clk);
            word         = random_word();
            sample_valid = word[7];
            sample       = word[19];
        end
    endtask

    task automatic stuck_cycles(int cycles);
        @(negedge clk);
        sample_valid = 1'b1;
        sample       = 1'b1;
        repeat (cycles) @(negedge clk);
    endtask

    task automatic scenario_end(string name, int unknown_before, int reads_before, bit ready);
        int unknown;
        unknown = unknown_outputs - unknown_before;
        if (!ready)
            $display("FAIL %s: alarm not raised before reset, so the case did not run", name);
        else
            $display("%s %s: %0d unknown output bits in %0d reads", unknown == 0 ? "PASS" : "FAIL",
                     name, unknown, reads - reads_before);
    endtask

    initial begin
        int unknown_before;
        int reads_before;
        bit raised;

        $timeformat(-9, 0, " ns", 0);

        // power-up reset from an unknown level, inputs unknown until release
        #2 rst_n = 1'b0;
        #1 watching = 1'b1;
        repeat (4) @(negedge clk);
        sample_valid = 1'b0;
        sample       = 1'b0;
        rst_n        = 1'b1;
        random_cycles(3000);
        scenario_end("power_up_reset", 0, 0, 1'b1);

        // reset over raised alarms, inputs unknown while it is asserted
        unknown_before = unknown_outputs;
        reads_before   = reads;
        stuck_cycles(1100);
        raised = alarm === 1'b1;
        #2 rst_n = 1'b0;
        sample_valid = 1'bx;
        sample       = 1'bx;
        repeat (3) @(negedge clk);
        sample_valid = 1'b1;
        sample       = 1'b0;
        rst_n        = 1'b1;
        random_cycles(3000);
        scenario_end("alarm_reset", unknown_before, reads_before, raised);

        watching = 1'b0;
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
