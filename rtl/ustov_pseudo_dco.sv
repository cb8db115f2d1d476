// Pseudo-DCO with fraction and divide-by-2
`timescale 1ns/1ps

module ustov_pseudo_dco (
    input  logic       clk_m,
    input  logic       rst_n,
    input  logic       load,
    input  logic [3:0] rate,
    input  logic [5:0] din,
    output logic [3:0] s_b
);

    logic [1:0] remainder;
    logic [5:0] phase_sum;
    logic [3:0] word;
    logic       enable;
    logic [4:0] edges;
    logic [4:0] edges_next;

    // Add the remainder of the last sample to the word
    // DIN stops at 15.0, so the whole part never exceeds the 15 pulses that the rates can give.
    assign phase_sum = din + {4'b0, remainder};
    assign word      = phase_sum[5:2];

    // Gate the eigen rates
    // Their OR is a count enable in clk_m and never a clock, because the fm/2 and fm/4 pulses fall on adjacent cycles.
    assign enable     = |(word & rate);
    assign edges_next = edges + {4'b0, enable};

    // Keep the fraction at each sample edge
    // The edge that loads a new DIN closes the 16 cycles that ran on the old one, so the
    // remainder is taken from the old word and the new word already sees it.
    always_ff @(posedge clk_m or negedge rst_n) begin
        if (!rst_n) begin
            edges     <= '0;
            remainder <= '0;
        end else begin
            edges <= edges_next;
            if (load)
                remainder <= phase_sum[1:0];
        end
    end

    // Read the count as it leaves this cycle
    // A sample taken on the edge where DIN changes then holds exactly 16 enables of one word.
    // The low bit is the fractional DCO phase.
    assign s_b = edges_next[4:1];

endmodule
