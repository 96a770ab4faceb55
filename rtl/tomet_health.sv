// ============================================================================
// tomet_health.sv    repetition count and adaptive proportion tests
// ============================================================================

`timescale 1ns / 1ps

module tomet_health #(
    parameter int RCT_CUTOFF = 161,
    parameter int APT_WINDOW = 1024,
    parameter int APT_CUTOFF = 938
) (
    input  logic clk,
    input  logic rst_n,
    input  logic sample_valid,
    input  logic sample,
    output logic rct_alarm,
    output logic apt_alarm,
    output logic alarm
);

    localparam int RCT_BITS   = $clog2(RCT_CUTOFF + 1);
    localparam int APT_BITS   = $clog2(APT_CUTOFF + 1);
    localparam int INDEX_BITS = $clog2(APT_WINDOW);

    // ---- repetition count ----
    logic                rct_last;
    logic [RCT_BITS-1:0] rct_count;
    logic                rct_repeat;
    logic                rct_hit;

    assign rct_repeat = sample == rct_last;
    assign rct_hit    = rct_repeat && rct_count >= RCT_BITS'(RCT_CUTOFF - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rct_last  <= 1'b0;
            rct_count <= '0;
            rct_alarm <= 1'b0;
        end else if (sample_valid) begin
            if (!rct_repeat) begin
                rct_last  <= sample;
                rct_count <= RCT_BITS'(1);
            end else if (rct_count != RCT_BITS'(RCT_CUTOFF)) begin
                rct_count <= rct_count + 1'b1;
            end
            if (rct_hit)
                rct_alarm <= 1'b1;
        end
    end

    // ---- adaptive proportion ----
    // The first sample of a window is the reference and counts once.
    logic                  apt_reference;
    logic [INDEX_BITS-1:0] apt_index;
    logic [APT_BITS-1:0]   apt_count;
    logic                  apt_match;
    logic                  apt_hit;

    assign apt_match = apt_index != '0 && sample == apt_reference;
    assign apt_hit   = apt_match && apt_count >= APT_BITS'(APT_CUTOFF - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            apt_reference <= 1'b0;
            apt_index     <= '0;
            apt_count     <= '0;
            apt_alarm     <= 1'b0;
        end else if (sample_valid) begin
            if (apt_index == '0) begin
                apt_reference <= sample;
                apt_count     <= APT_BITS'(1);
            end else if (apt_match && apt_count != APT_BITS'(APT_CUTOFF)) begin
                apt_count <= apt_count + 1'b1;
            end
            apt_index <= apt_index == INDEX_BITS'(APT_WINDOW - 1) ? '0 : apt_index + 1'b1;
            if (apt_hit)
                apt_alarm <= 1'b1;
        end
    end

    assign alarm = rct_alarm | apt_alarm;

endmodule
