// Real-number feedback DAC
`timescale 1ns/1ps

module ustov_dac_model #(
    parameter real CELL = 0.5,
    parameter real DELAY = 62.5
) (
    input  logic [7:0] sel,
    output real        dac_p,
    output real        dac_n
);

    int cells_p;

    initial begin
        dac_p = 0.0;
        dac_n = 0.0;
    end

    // Sink each selected cell from its side, counted from mid code
    // The late update stands for the switch drivers and control nodes, and it brings the
    // logic's 3 clk_m cycles from count sample to sel up to a quarter sample.
    // An unknown selection, before the first reset, holds mid code.
    always @(sel) begin
        cells_p = $isunknown(sel) ? 4 : $countones(sel);
        dac_p <= #(DELAY) CELL * (cells_p - 4);
        dac_n <= #(DELAY) CELL * (4 - cells_p);
    end

endmodule
