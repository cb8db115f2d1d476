// DWA selection monitor
`timescale 1ns/1ps

module ustov_dwa_monitor #(
    parameter NAME = "dwa",
    parameter int SHOWN_MISSES = 4
) (
    input logic       clk_m,
    input logic       hold_n,
    input logic       load,
    input logic [7:0] sel,
    input logic [3:0] code
);

    int loads = 0;
    int count_misses = 0;
    int pointer_misses = 0;
    int spread = 0;
    int fewest = 0;
    int most = 0;
    int pointer = 0;
    int uses [8];
    int codes [9];
    bit pairs [8][9];
    int shown = 0;
    bit loading = 1'b0;

    // Start again from cell 0 with every reset of the loop
    always @(negedge hold_n) begin
        pointer = 0;
        for (int i = 0; i < 8; i++)
            uses[i] = 0;
    end

    // Note a load as the DWA register sees it
    // The register samples load on this edge, so the value read here is the one before the edge.
    always @(posedge clk_m)
        loading = (hold_n === 1'b1) && (load === 1'b1);

    // Check the new selection half a cycle later
    // The expected word is built from the code and the pointer of this monitor alone: cells
    // pointer to pointer + code - 1, modulo 8.
    always @(negedge clk_m) begin
        if (loading) begin
            logic [7:0] expected;
            int         count;
            loading = 1'b0;
            loads++;
            count = (^code === 1'bx || code > 8) ? -1 : int'(code);
            for (int i = 0; i < 8; i++)
                expected[i] = (count > 0) && ((i - pointer + 8) % 8 < count);
            if (count < 0 || $countones(sel) != count || ^sel === 1'bx)
                count_misses++;
            if (sel !== expected)
                pointer_misses++;
            if ((count < 0 || sel !== expected) && shown < SHOWN_MISSES) begin
                shown++;
                $display("    %s at %.3f ns: code %b, sel %b, %b expected from cell %0d", NAME, $realtime, code,
                         sel, expected, pointer);
            end

            // Tally the cells and the codes
            if (count >= 0) begin
                codes[count]++;
                pairs[pointer][count] = 1'b1;
                for (int i = 0; i < 8; i++)
                    uses[i] += (sel[i] === 1'b1);
                fewest = uses[0];
                most   = uses[0];
                for (int i = 1; i < 8; i++) begin
                    fewest = (uses[i] < fewest) ? uses[i] : fewest;
                    most   = (uses[i] > most) ? uses[i] : most;
                end
                spread  = (most - fewest > spread) ? most - fewest : spread;
                pointer = (pointer + count) % 8;
            end
        end
    end

    // Codes from 0 to 8 that no load carried
    function automatic int codes_missing();
        int missing = 0;
        for (int c = 0; c <= 8; c++)
            missing += (codes[c] == 0);
        return missing;
    endfunction

    // Pairs of start cell and code that no load carried
    function automatic int pairs_missing();
        int missing = 0;
        for (int p = 0; p < 8; p++)
            for (int c = 0; c <= 8; c++)
                missing += !pairs[p][c];
        return missing;
    endfunction

    // Clear the tallies, keeping the pointer
    function automatic void clear();
        loads = 0;
        count_misses = 0;
        pointer_misses = 0;
        spread = 0;
        shown = 0;
        for (int c = 0; c <= 8; c++)
            codes[c] = 0;
        for (int p = 0; p < 8; p++)
            for (int c = 0; c <= 8; c++)
                pairs[p][c] = 1'b0;
    endfunction

endmodule
