// VCO half-cycle counter
`timescale 1ns/1ps

module ustov_phase_counter (
    input  logic       ph,
    input  logic       rst_n,
    output logic [5:0] rise_gray,
    output logic [5:0] fall_gray
);

    logic ph_fall;
    logic count_rst_n;

    assign ph_fall = ~ph;

    // Release reset on a falling edge of the ring output
    // The first edge counted is then a rising one, so the rising count always equals
    // the falling count or leads it by one, and their difference gives the output level.
    ustov_sync #(.WIDTH(1)) release_sync (.clk(ph_fall), .rst_n, .d(1'b1), .q(count_rst_n));

    // Count both edges
    // Each edge changes one bit of one Gray word, so a clk_m sample taken on an edge
    // reads the count on one side of it.
    ustov_gray_counter rise_counter (.clk(ph), .rst_n(count_rst_n), .gray(rise_gray));
    ustov_gray_counter fall_counter (.clk(ph_fall), .rst_n(count_rst_n), .gray(fall_gray));

endmodule
