// Phase subtractor and saturating error register
`timescale 1ns/1ps

module ustov_subtractor #(
    parameter int ERROR_MIN = -32,
    parameter int ERROR_MAX = 92,
    parameter int ERROR_RESET = 32,
    parameter int WORD_MAX = 60
) (
    input  logic       clk_m,
    input  logic       rst_n,
    input  logic       capture,
    input  logic       update,
    input  logic [7:0] quarters_p,
    input  logic [7:0] quarters_n,
    input  logic [3:0] y,
    output logic [5:0] din,
    output logic       stalled
);

    localparam logic signed [9:0] SUM_MIN = 10'(ERROR_MIN);
    localparam logic signed [9:0] SUM_MAX = 10'(ERROR_MAX);

    logic [7:0]        last_p;
    logic [7:0]        last_n;
    logic [7:0]        step_p;
    logic [7:0]        step_n;
    logic signed [8:0] phase_step;
    logic signed [7:0] error;
    logic signed [9:0] error_sum;
    logic signed [9:0] error_next;

    // Take each ring's advance since the last sample
    // A ring never runs backwards, so each step is read unsigned, which holds up to 63 cycles a sample.
    assign step_p     = quarters_p - last_p;
    assign step_n     = quarters_n - last_n;
    assign phase_step = $signed({1'b0, step_p}) - $signed({1'b0, step_n});

    // Flag a ring whose half-cycle count stood still
    // A stalled sample restarts the error from its reset value, so the loop starts again as
    // after a reset once both rings run.
    assign stalled = (quarters_p[7:1] == last_p[7:1]) || (quarters_n[7:1] == last_n[7:1]);

    // Integrate the error in quarter cycles with saturation
    // E(n+1) = E(n) + dP(n) - 4 (y(n) - 4), with the code y in whole DCO counts.
    assign error_sum  = 10'(error) + 10'(phase_step) - $signed({4'b0, y, 2'b0}) + 10'sd16;
    assign error_next = (error_sum > SUM_MAX) ? SUM_MAX :
                        (error_sum < SUM_MIN) ? SUM_MIN : error_sum;

    always_ff @(posedge clk_m or negedge rst_n) begin
        if (!rst_n) begin
            last_p <= '0;
            last_n <= '0;
            error  <= 8'(ERROR_RESET);
        end else if (capture) begin
            last_p <= quarters_p;
            last_n <= quarters_n;
            if (update)
                error <= stalled ? 8'(ERROR_RESET) : error_next[7:0];
        end
    end

    // Clamp the DCO word to 0..15 with its two fraction bits
    assign din = (error < 0)        ? 6'd0 :
                 (error > WORD_MAX) ? 6'(WORD_MAX) : error[5:0];

endmodule
