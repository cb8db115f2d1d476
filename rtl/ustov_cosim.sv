// Ustov cosimulation top
`timescale 1ns/1ps

module ustov_cosim (
    input  logic [7:0]  in_vec,
    output logic [12:0] out_vec
);

    logic       ph_p;
    logic       qd_p;
    logic       ph_n;
    logic       qd_n;
    logic       clk_m;
    logic       clk_s;
    logic       rst_n;
    logic       sleep;
    logic       seqgen_rst_n;
    logic [3:0] rate;
    logic [7:0] sel;
    logic [3:0] code;
    logic       valid;

    // Unpack the input vector
    assign {sleep, rst_n, clk_s, clk_m, qd_n, ph_n, qd_p, ph_p} = in_vec;

    // Share one sequence generator
    // A one-channel top resets it with the channel, which is harmless because every sample spans its whole period.
    assign seqgen_rst_n = rst_n & ~sleep;

    ustov_seqgen seqgen (.clk_m, .rst_n(seqgen_rst_n), .rate);

    ustov_loop loop (
        .ph_p, .qd_p, .ph_n, .qd_n, .clk_m, .clk_s, .rst_n, .sleep, .rate,
        .sel, .code, .valid
    );

    // Pack the output vector
    assign out_vec = {valid, code, sel};

endmodule
