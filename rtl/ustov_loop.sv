// Ustov loop logic, one channel
`timescale 1ns/1ps

module ustov_loop #(
    parameter int ERROR_MIN     = -32,
    parameter int ERROR_MAX     = 92,
    parameter int VALID_SAMPLES = 16
) (
    input  logic       ph_p,
    input  logic       qd_p,
    input  logic       ph_n,
    input  logic       qd_n,
    input  logic       clk_m,
    input  logic       clk_s,
    input  logic       rst_n,
    input  logic       sleep,
    input  logic [3:0] rate,
    output logic [7:0] sel,
    output logic [3:0] code,
    output logic       valid
);

    logic        loop_rst_n;
    logic        clk_s_sync;
    logic        clk_s_last;
    logic        strobe;
    logic        capture;
    logic        update;
    logic        load;
    logic        stalled;
    logic [5:0]  rise_p;
    logic [5:0]  fall_p;
    logic [5:0]  rise_n;
    logic [5:0]  fall_n;
    logic [12:0] sample_p;
    logic [12:0] sample_n;
    logic [7:0]  quarters_p;
    logic [7:0]  quarters_n;
    logic [5:0]  din;
    logic [3:0]  s_b;
    logic [3:0]  y;

    // Sequence reset and sleep
    ustov_sequencer #(.VALID_SAMPLES(VALID_SAMPLES)) sequencer (
        .clk_m, .rst_n, .sleep, .strobe, .stalled,
        .loop_rst_n, .capture, .update, .valid
    );

    // Count both edges of each ring output
    ustov_phase_counter counter_p (.ph(ph_p), .rst_n(loop_rst_n), .rise_gray(rise_p), .fall_gray(fall_p));
    ustov_phase_counter counter_n (.ph(ph_n), .rst_n(loop_rst_n), .rise_gray(rise_n), .fall_gray(fall_n));

    // Sample counts, taps and clk_s into clk_m
    // The taps are sampled as levels beside the counts, so every edge of a ring moves one sampled bit.
    ustov_sync #(.WIDTH(13)) sync_p (.clk(clk_m), .rst_n(loop_rst_n), .d({qd_p, fall_p, rise_p}), .q(sample_p));
    ustov_sync #(.WIDTH(13)) sync_n (.clk(clk_m), .rst_n(loop_rst_n), .d({qd_n, fall_n, rise_n}), .q(sample_n));
    ustov_sync #(.WIDTH(1)) sync_s (.clk(clk_m), .rst_n(loop_rst_n), .d(clk_s), .q(clk_s_sync));

    // Read each phase in quarter cycles
    ustov_quadrant quadrant_p (
        .rise_gray(sample_p[5:0]), .fall_gray(sample_p[11:6]), .qd(sample_p[12]), .quarters(quarters_p)
    );
    ustov_quadrant quadrant_n (
        .rise_gray(sample_n[5:0]), .fall_gray(sample_n[11:6]), .qd(sample_n[12]), .quarters(quarters_n)
    );

    // Mark sample edges
    always_ff @(posedge clk_m or negedge loop_rst_n) begin
        if (!loop_rst_n) begin
            clk_s_last <= 1'b0;
            load       <= 1'b0;
        end else begin
            clk_s_last <= clk_s_sync;
            load       <= update;
        end
    end

    assign strobe = clk_s_sync & ~clk_s_last;

    // Form the error and the DCO word
    ustov_subtractor #(.ERROR_MIN(ERROR_MIN), .ERROR_MAX(ERROR_MAX)) subtractor (
        .clk_m, .rst_n(loop_rst_n), .capture, .update,
        .quarters_p, .quarters_n, .y, .din, .stalled
    );

    // Run the pseudo-DCO
    ustov_pseudo_dco dco (.clk_m, .rst_n(loop_rst_n), .load(capture), .rate, .din, .s_b);

    // Differentiate the DCO count
    ustov_differentiator differentiator (
        .clk_m, .rst_n(loop_rst_n), .capture, .update, .s_b, .y, .code
    );

    // Steer the DAC cells
    ustov_dwa dwa (.clk_m, .rst_n(loop_rst_n), .load, .count(code), .sel);

endmodule
