// Channel clocks and logic inputs
`timescale 1ns/1ps

module ustov_bench_drive #(
    parameter logic [7:0] START = 8'h00
) (
    input  logic       sleep,
    input  logic       rst_n,
    input  logic       ph_p,
    input  logic       qd_p,
    input  logic       ph_n,
    input  logic       qd_n,
    output logic       clk_m,
    output logic       clk_s,
    output logic [7:0] in_vec
);

    logic       master = 1'b1;
    logic       sample = 1'b0;
    logic [7:0] inputs = START;

    assign clk_m  = master;
    assign clk_s  = sample;
    assign in_vec = inputs;

    // Run the clocks as in the channel fixture
    // clk_s rises on a falling edge of clk_m, so the synchronizer never races it.
    always #31.25 master = ~master;

    initial begin
        #31.25;
        forever begin
            sample = 1'b1;
            #500;
            sample = 1'b0;
            #500;
        end
    end

    // Drive the logic inputs from just after time 0, as the cosimulation shim does
    initial begin
        #0.1;
        forever begin
            inputs = {sleep, rst_n, sample, master, qd_n, ph_n, qd_p, ph_p};
            @(sleep or rst_n or sample or master or qd_n or ph_n or qd_p or ph_p);
        end
    end

endmodule
