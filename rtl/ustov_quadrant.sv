// Quadrant decoder
`timescale 1ns/1ps

module ustov_quadrant (
    input  logic [5:0] rise_gray,
    input  logic [5:0] fall_gray,
    input  logic       qd,
    output logic [7:0] quarters
);

    logic [5:0] rises;
    logic [5:0] falls;
    logic       high;
    logic [6:0] halves;

    function automatic logic [5:0] gray_to_binary(input logic [5:0] gray);
        logic [5:0] binary;
        binary[5] = gray[5];
        for (int i = 4; i >= 0; i--)
            binary[i] = binary[i+1] ^ gray[i];
        return binary;
    endfunction

    // Convert both counts to binary
    assign rises = gray_to_binary(rise_gray);
    assign falls = gray_to_binary(fall_gray);

    // Form the half-cycle count modulo 128
    // The rising count leads by one while the output is high.
    assign high   = rises[0] ^ falls[0];
    assign halves = {rises, 1'b0} - {6'b0, high};

    // Add the quadrant within the half cycle
    // The tap lags the output by 4/14 cycle, so it is low early in a high half and high
    // early in a low half.
    assign quarters = {halves, ~(qd ^ high)};

endmodule
