// ============================================================================
// tomet_health_tb.sv    health test against a behavioural reference model
// ============================================================================

`timescale 1ns / 1ps

module tomet_health_tb;

    localparam int RCT_CUTOFF = 161;
    localparam int APT_WINDOW = 1024;
    localparam int APT_CUTOFF = 938;

    localparam int HALF_BITS   = 1_000_000;
    localparam int BIASED_BITS = 1_000_000;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    logic clk          = 1'b0;
    logic rst_n        = 1'b0;
    logic sample_valid = 1'b0;
    logic sample       = 1'b0;
    logic rct_alarm;
    logic apt_alarm;
    logic alarm;

    tomet_health #(
        .RCT_CUTOFF (RCT_CUTOFF),
        .APT_WINDOW (APT_WINDOW),
        .APT_CUTOFF (APT_CUTOFF)
    ) dut (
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
    // Reference model
    // ------------------------------------------------------------------------
    // The model follows the steps of the two tests as written, with plain
    // integer counts that never saturate and a window counted from its first
    // sample.

    bit model_rct_alarm;
    bit model_apt_alarm;

    bit run_open;
    bit run_value;
    int run_length;

    int window_taken;
    bit window_reference;
    int window_matches;

    int longest_run;
    int highest_matches;
    int ones_taken;
    int samples_taken;

    function automatic void model_clear();
        model_rct_alarm  = 1'b0;
        model_apt_alarm  = 1'b0;
        run_open         = 1'b0;
        run_length       = 0;
        window_taken     = 0;
        window_matches   = 0;
    endfunction

    function automatic void statistics_clear();
        longest_run     = 0;
        highest_matches = 0;
        ones_taken      = 0;
        samples_taken   = 0;
    endfunction

    function automatic void model_take(bit value);
        // repetition count
        if (run_open && value == run_value) begin
            run_length = run_length + 1;
        end else begin
            run_open   = 1'b1;
            run_value  = value;
            run_length = 1;
        end
        if (run_length >= RCT_CUTOFF)
            model_rct_alarm = 1'b1;

        // adaptive proportion
        if (window_taken == 0) begin
            window_reference = value;
            window_matches   = 1;
        end else if (value == window_reference) begin
            window_matches = window_matches + 1;
        end
        window_taken = window_taken + 1;
        if (window_matches >= APT_CUTOFF)
            model_apt_alarm = 1'b1;
        if (window_taken == APT_WINDOW)
            window_taken = 0;

        // stream statistics
        if (run_length > longest_run)
            longest_run = run_length;
        if (window_matches > highest_matches)
            highest_matches = window_matches;
        ones_taken    = ones_taken + int'(value);
        samples_taken = samples_taken + 1;
    endfunction

    always @(negedge rst_n)
        model_clear();

    always @(posedge clk)
        if (rst_n === 1'b1 && sample_valid === 1'b1)
            model_take(sample);

    // ------------------------------------------------------------------------
    // Cycle comparison
    // ------------------------------------------------------------------------
    // Outputs are compared on every falling clock edge, in the middle of the
    // cycle, so that the DUT and the model have both taken the rising edge.

    int mismatches = 0;
    int failures   = 0;

    always @(negedge clk) begin
        if ({rct_alarm, apt_alarm, alarm} !==
            {model_rct_alarm, model_apt_alarm, model_rct_alarm | model_apt_alarm}) begin
            if (mismatches < 10)
                $display("  mismatch at %0t: dut %b%b%b, model %b%b%b", $time,
                         rct_alarm, apt_alarm, alarm, model_rct_alarm, model_apt_alarm,
                         model_rct_alarm | model_apt_alarm);
            mismatches = mismatches + 1;
        end
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    longint unsigned random_state;

    function automatic void random_seed(longint unsigned seed);
        random_state = seed;
    endfunction

    // xorshift64* generator, upper half of the product
    function automatic int unsigned random_word();
        longint unsigned product;
        random_state = random_state ^ (random_state >> 12);
        random_state = random_state ^ (random_state << 25);
        random_state = random_state ^ (random_state >> 27);
        product      = random_state * 64'h2545_F491_4F6C_DD1D;
        return product[63:32];
    endfunction

    function automatic bit bernoulli(int permille);
        return (random_word() % 1000) < permille;
    endfunction

    // One clock cycle. Inputs change on the falling edge and the outputs are
    // read 1 ns after the rising edge that took them.
    task automatic feed(bit valid, bit value);
        @(negedge clk);
        sample_valid = valid;
        sample       = value;
        @(posedge clk);
        #1;
    endtask

    task automatic idle(int cycles);
        repeat (cycles) feed(1'b0, 1'b0);
    endtask

    // Reset is asserted and released away from the rising edge.
    task automatic reset_pulse();
        @(negedge clk);
        sample_valid = 1'b0;
        #2 rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        statistics_clear();
        idle(2);
    endtask

    // A window of 1024 valid samples that starts with reference and holds
    // value the given number of times, the last time on its last sample. The
    // other value is spread out so that no run nears the repetition cutoff.
    task automatic proportion_window(bit reference, bit value, int appearances);
        int others;
        int stride;
        others = APT_WINDOW - appearances - int'(reference != value);
        stride = (APT_WINDOW - 2) / (others + 1);
        feed(1'b1, reference);
        for (int position = 1; position < APT_WINDOW; position++) begin
            if (others > 0 && position % stride == 0 && position < APT_WINDOW - 1) begin
                feed(1'b1, ~value);
                others = others - 1;
            end else begin
                feed(1'b1, value);
            end
        end
    endtask

    task automatic alternating_window();
        for (int position = 0; position < APT_WINDOW; position++)
            feed(1'b1, position[0]);
    endtask

    // ------------------------------------------------------------------------
    // Checks and case reporting
    // ------------------------------------------------------------------------

    string case_name;
    int    case_failures;
    int    case_mismatches;

    task automatic case_start(string name);
        case_name       = name;
        case_failures   = 0;
        case_mismatches = mismatches;
    endtask

    task automatic expect_that(bit condition, string what);
        if (!condition) begin
            $display("  %s: expected %s at %0t", case_name, what, $time);
            case_failures = case_failures + 1;
        end
    endtask

    // A case ends in reset, once its last cycle has been compared on the
    // next falling edge, so that a sticky mismatch is not carried into the
    // next case's tally.
    task automatic case_end(string detail);
        int cycles;
        sample_valid = 1'b0;
        @(negedge clk);
        #1 rst_n = 1'b0;
        cycles   = mismatches - case_mismatches;
        failures = failures + case_failures + cycles;
        if (case_failures == 0 && cycles == 0)
            $display("PASS %s: %s", case_name, detail);
        else
            $display("FAIL %s: %0d failed expectations, %0d mismatched cycles",
                     case_name, case_failures, cycles);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    task automatic stuck_at(bit value);
        case_start(value ? "stuck_at_one" : "stuck_at_zero");
        reset_pulse();
        for (int count = 1; count <= APT_WINDOW; count++) begin
            feed(1'b1, value);
            if (count == RCT_CUTOFF - 1) begin
                expect_that(rct_alarm === 1'b0, "no repetition alarm after 160 samples");
                expect_that(alarm === 1'b0, "no alarm after 160 samples");
            end
            if (count == RCT_CUTOFF) begin
                expect_that(rct_alarm === 1'b1, "repetition alarm at sample 161");
                expect_that(alarm === 1'b1, "alarm at sample 161");
            end
            if (count == APT_CUTOFF - 1)
                expect_that(apt_alarm === 1'b0, "no proportion alarm after 937 samples");
            if (count == APT_CUTOFF)
                expect_that(apt_alarm === 1'b1, "proportion alarm at sample 938");
        end
        case_end($sformatf("repetition alarm at sample %0d, proportion alarm at sample %0d",
                           RCT_CUTOFF, APT_CUTOFF));
    endtask

    task automatic random_stream(string name, int permille, int bits, longint unsigned seed);
        real fraction;
        case_start(name);
        reset_pulse();
        random_seed(seed);
        for (int count = 0; count < bits; count++)
            feed(1'b1, bernoulli(permille));
        fraction = real'(ones_taken) / real'(samples_taken);
        expect_that(samples_taken == bits, "every sample taken");
        expect_that(fraction > (permille - 5) / 1000.0 && fraction < (permille + 5) / 1000.0,
                    "the stream's fraction of ones within 0.005 of its probability");
        expect_that(alarm === 1'b0, "no alarm");
        case_end($sformatf("%0d bits, ones %.4f, longest run %0d, highest window count %0d",
                           samples_taken, fraction, longest_run, highest_matches));
    endtask

    task automatic run_at_cutoff();
        case_start("rct_run_at_cutoff");
        for (int value = 0; value < 2; value++) begin
            reset_pulse();
            random_seed(64'd11 + value);
            repeat (300) feed(1'b1, bernoulli(500));
            feed(1'b1, value == 0);
            for (int count = 1; count <= RCT_CUTOFF; count++) begin
                feed(1'b1, value[0]);
                if (count == RCT_CUTOFF - 1)
                    expect_that(rct_alarm === 1'b0, "no alarm on sample 160 of the run");
            end
            expect_that(rct_alarm === 1'b1, "repetition alarm on sample 161 of the run");
            expect_that(apt_alarm === 1'b0, "no proportion alarm");
            feed(1'b1, value == 0);
            expect_that(rct_alarm === 1'b1, "repetition alarm held");
        end
        case_end("runs of 161 zeros and of 161 ones raise the alarm on their last sample");
    endtask

    task automatic run_below_cutoff();
        case_start("rct_run_below_cutoff");
        reset_pulse();
        for (int run = 0; run < 8; run++)
            repeat (RCT_CUTOFF - 1) feed(1'b1, run[0]);
        reset_pulse();
        for (int run = 1; run < 9; run++)
            repeat (RCT_CUTOFF - 1) feed(1'b1, run[0]);
        expect_that(longest_run == RCT_CUTOFF - 1, "the longest run to be 160");
        expect_that(alarm === 1'b0, "no alarm");
        case_end($sformatf("alternating runs of 160, longest run %0d, no alarm", longest_run));
    endtask

    task automatic window_at_cutoff();
        case_start("apt_window_at_cutoff");
        for (int value = 0; value < 2; value++) begin
            reset_pulse();
            alternating_window();
            proportion_window(value[0], value[0], APT_CUTOFF);
            expect_that(apt_alarm === 1'b1, "proportion alarm on the last sample of the window");
            expect_that(rct_alarm === 1'b0, "no repetition alarm");
        end
        case_end($sformatf("second window with %0d of its reference value, alarm on sample 1024",
                           APT_CUTOFF));
    endtask

    task automatic window_below_cutoff();
        case_start("apt_window_below_cutoff");
        for (int value = 0; value < 2; value++) begin
            reset_pulse();
            alternating_window();
            proportion_window(value[0], value[0], APT_CUTOFF - 1);
            proportion_window(value[0], value[0], APT_CUTOFF - 1);
            proportion_window(~value[0], value[0], APT_CUTOFF + 1);
            expect_that(alarm === 1'b0, "no alarm");
            expect_that(highest_matches == APT_CUTOFF - 1, "the highest window count to be 937");
        end
        case_end($sformatf("windows with %0d of the reference value, and one with %0d of the other value, no alarm",
                           APT_CUTOFF - 1, APT_CUTOFF + 1));
    endtask

    task automatic valid_low_holds();
        int others;
        int stride;
        case_start("valid_low_holds");

        // repetition count held
        reset_pulse();
        repeat (100) feed(1'b1, 1'b1);
        for (int count = 0; count < 300; count++)
            feed(1'b0, count[0]);
        repeat (RCT_CUTOFF - 101) feed(1'b1, 1'b1);
        expect_that(rct_alarm === 1'b0, "no alarm after 160 valid samples");
        repeat (50) feed(1'b0, 1'b0);
        feed(1'b1, 1'b1);
        expect_that(rct_alarm === 1'b1, "repetition alarm on the 161st valid sample");

        // window held, with the other value offered while not valid
        reset_pulse();
        random_seed(64'd23);
        others = APT_WINDOW - APT_CUTOFF;
        stride = (APT_WINDOW - 2) / (others + 1);
        for (int position = 0; position < APT_WINDOW; position++) begin
            while (bernoulli(250))
                feed(1'b0, 1'b0);
            if (position == APT_WINDOW - 1)
                expect_that(apt_alarm === 1'b0, "no proportion alarm before the last valid sample");
            if (others > 0 && position > 0 && position % stride == 0 && position < APT_WINDOW - 1) begin
                feed(1'b1, 1'b0);
                others = others - 1;
            end else begin
                feed(1'b1, 1'b1);
            end
        end
        expect_that(apt_alarm === 1'b1, "proportion alarm on the last valid sample of the window");
        case_end("counts and window position hold while sample_valid is low");
    endtask

    task automatic reset_clears_alarm();
        case_start("reset_clears_alarm");
        reset_pulse();
        repeat (APT_WINDOW) feed(1'b1, 1'b1);
        expect_that(rct_alarm === 1'b1 && apt_alarm === 1'b1, "both alarms raised");

        // Reset is asserted between clock edges with a valid sample offered,
        // and the alarms must fall with no clock edge.
        @(negedge clk);
        sample_valid = 1'b1;
        sample       = 1'b1;
        #2 rst_n = 1'b0;
        #1 expect_that({rct_alarm, apt_alarm, alarm} === 3'b000, "alarms cleared before any clock edge");
        repeat (3) @(negedge clk);
        sample_valid = 1'b0;
        rst_n        = 1'b1;
        idle(20);
        expect_that(alarm === 1'b0, "alarm still low after release");

        // counts cleared too
        for (int count = 1; count <= APT_CUTOFF; count++) begin
            feed(1'b1, 1'b1);
            if (count == RCT_CUTOFF - 1)
                expect_that(rct_alarm === 1'b0, "no repetition alarm after 160 samples");
            if (count == RCT_CUTOFF)
                expect_that(rct_alarm === 1'b1, "repetition alarm again at sample 161");
            if (count == APT_CUTOFF - 1)
                expect_that(apt_alarm === 1'b0, "no proportion alarm after 937 samples");
        end
        expect_that(apt_alarm === 1'b1, "proportion alarm again at sample 938");
        case_end("asynchronous reset clears both alarms and both counts");
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        $timeformat(-9, 0, " ns", 0);
        model_clear();
        statistics_clear();

        stuck_at(1'b0);
        stuck_at(1'b1);
        random_stream("random_half", 500, HALF_BITS, 64'd1);
        random_stream("random_biased", 810, BIASED_BITS, 64'd2);
        run_at_cutoff();
        run_below_cutoff();
        window_at_cutoff();
        window_below_cutoff();
        valid_low_holds();
        reset_clears_alarm();

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
