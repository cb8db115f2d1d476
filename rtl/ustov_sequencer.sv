// Sleep and reset sequencer
`timescale 1ns/1ps

module ustov_sequencer #(
    parameter int VALID_SAMPLES = 16
) (
    input  logic clk_m,
    input  logic rst_n,
    input  logic sleep,
    input  logic strobe,
    input  logic stalled,
    output logic loop_rst_n,
    output logic capture,
    output logic update,
    output logic valid
);

    logic hold_n;
    logic primed;
    logic [4:0] samples;

    // Assert reset at once, release it on clk_m
    assign hold_n = rst_n & ~sleep;

    ustov_sync #(.WIDTH(1)) release_sync (.clk(clk_m), .rst_n(hold_n), .d(1'b1), .q(loop_rst_n));

    // Prime the differences on the first sample
    // That sample only records the counts, since the time from release to it is a partial sample.
    assign capture = strobe;
    assign update  = strobe & primed;

    always_ff @(posedge clk_m or negedge loop_rst_n) begin
        if (!loop_rst_n)
            primed <= 1'b0;
        else if (strobe)
            primed <= 1'b1;
    end

    // Count moving samples up to valid
    // A sample in which either ring's count stood still drops valid and starts the count again,
    // so valid returns VALID_SAMPLES samples after both rings run again, as after a reset.
    always_ff @(posedge clk_m or negedge loop_rst_n) begin
        if (!loop_rst_n) begin
            samples <= '0;
            valid   <= 1'b0;
        end else if (update) begin
            if (stalled) begin
                samples <= '0;
                valid   <= 1'b0;
            end else if (!valid) begin
                samples <= samples + 1'b1;
                valid   <= (samples == 5'(VALID_SAMPLES - 1));
            end
        end
    end

endmodule
