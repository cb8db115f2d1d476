// Loop logic reset test
`timescale 1ns/1ps

module ustov_reset_tb;

    localparam int OUTPUTS = 13;
    localparam real HALF_GAIN = 2.5;
    localparam real TAP_LAG = 4.0 / 14.0;
    localparam real WATCHDOG_US = 1000.0;

    logic [7:0]  channel_in;
    logic [12:0] channel_out;
    logic        clk_m;
    logic        clk_s;
    logic        rst_n = 1'b1;
    logic        sleep = 1'b0;
    logic        powered = 1'b0;
    logic        ph_p;
    logic        qd_p;
    logic        ph_n;
    logic        qd_n;
    real         input_u = 0.0;
    real         drive_p;
    real         drive_n;
    real         dac_p;
    real         dac_n;
    int          edges_p;
    int          edges_n;

    wire [7:0] sel = channel_out[7:0];

    // Channel with two ring models and the DAC model
    // The rings start at 1 ns, as on transistors, so their counters see edges before any reset.
    ustov_cosim channel (.in_vec(channel_in), .out_vec(channel_out));

    assign drive_p =  HALF_GAIN * input_u;
    assign drive_n = -HALF_GAIN * input_u;

    ustov_dac_model dac (.sel, .dac_p, .dac_n);

    ustov_vco_model vco_p (
        .enable(powered), .start_phase(0.3), .gain(1.0), .scale(1.0), .offset_mhz(0.0),
        .drive(drive_p), .dac(dac_p), .pole_mhz(0.0), .duty(0.5), .tap_lag(TAP_LAG), .tap_duty(0.5),
        .ph_delay_ns(1.0), .qd_delay_ns(1.2), .ph(ph_p), .qd(qd_p), .edges(edges_p)
    );
    ustov_vco_model vco_n (
        .enable(powered), .start_phase(0.8), .gain(1.0), .scale(1.0), .offset_mhz(0.0),
        .drive(drive_n), .dac(dac_n), .pole_mhz(0.0), .duty(0.5), .tap_lag(TAP_LAG), .tap_duty(0.5),
        .ph_delay_ns(1.0), .qd_delay_ns(1.2), .ph(ph_n), .qd(qd_n), .edges(edges_n)
    );

    // Drive the inputs as the cosimulation shim does
    // The shim sets every input at time 0 before any always block waits, so a reset that is
    // low from time 0 makes no edge. rst_n is held high from the start instead, which leaves
    // every flop unknown until the reset edge at 20 ns.
    ustov_bench_drive #(.START(8'h40)) drive (
        .sleep, .rst_n, .ph_p, .qd_p, .ph_n, .qd_n, .clk_m, .clk_s, .in_vec(channel_in)
    );

    // Record each output bit that is unknown at any time after the first reset edge
    logic [OUTPUTS-1:0] unknown_seen = '0;
    real                first_seen [OUTPUTS];
    bit                 armed = 1'b0;
    int                 checks = 0;

    task automatic check_outputs();
        checks++;
        for (int i = 0; i < OUTPUTS; i++) begin
            if (channel_out[i] !== 1'b0 && channel_out[i] !== 1'b1 && !unknown_seen[i]) begin
                unknown_seen[i] = 1'b1;
                first_seen[i]   = $realtime;
            end
        end
    endtask

    always @(channel_out)
        if (armed)
            check_outputs();

    always @(clk_m)
        if (armed)
            check_outputs();

    // Count the samples with a code off mid-scale, to show that the loop ran
    // A loop with its rings standing still reads code 4.
    int moving_samples = 0;

    always @(negedge clk_s)
        moving_samples += !$isunknown(channel_out[11:8]) && channel_out[11:8] != 4'd4;

    // Name an output bit
    function automatic string output_name(input int bit_index);
        if (bit_index < 8)
            return $sformatf("sel[%0d]", bit_index);
        if (bit_index < 12)
            return $sformatf("code[%0d]", bit_index - 8);
        return "valid";
    endfunction

    // Run whole samples
    task automatic run_samples(input int count);
        repeat (count) @(negedge clk_s);
    endtask

    initial begin
        #(WATCHDOG_US * 1.0e3);
        $display("reset test ran past %.0f us of simulated time", WATCHDOG_US);
        $fatal(1, "watchdog");
    end

    initial begin
        int unknown_outputs;

        $display("reset test");

        // Start the rings and show the outputs before the first reset edge
        #1;
        powered = 1'b1;
        #9;
        $display("  outputs at 10 ns, before the first reset edge: %b", channel_out);

        // Apply the first reset edge at 20 ns
        // The asynchronous reset is given 1 ps to reach the outputs through the input vector.
        #10;
        rst_n = 1'b0;
        $display("  reset edge at %.3f ns", $realtime);
        #0.001;
        armed = 1'b1;
        check_outputs();
        #979.999;
        rst_n = 1'b1;

        // Run at +50% FS
        input_u = 0.5;
        $display("  reset released at %.3f us, running at +50%% FS", $realtime * 1.0e-3);
        run_samples(40);
        $display("  at %.3f us: sel %b, code %0d, valid %b", $realtime * 1.0e-3, channel_out[7:0], channel_out[11:8],
                 channel_out[12]);

        // Sleep and wake
        #137;
        sleep = 1'b1;
        $display("  sleep at %.3f us", $realtime * 1.0e-3);
        run_samples(5);
        sleep = 1'b0;
        run_samples(30);
        $display("  at %.3f us after sleep: sel %b, code %0d, valid %b", $realtime * 1.0e-3, channel_out[7:0],
                 channel_out[11:8], channel_out[12]);

        // Reset for 200 ns in mid-sample at -70% FS
        input_u = -0.7;
        #311;
        rst_n = 1'b0;
        #200;
        rst_n = 1'b1;
        $display("  short reset ended at %.3f us, running at -70%% FS", $realtime * 1.0e-3);
        run_samples(30);

        // Reset with both rings stopped, then start them again
        powered = 1'b0;
        #2000;
        rst_n = 1'b0;
        #1000;
        rst_n = 1'b1;
        $display("  reset with the rings stopped ended at %.3f us", $realtime * 1.0e-3);
        run_samples(20);
        powered = 1'b1;
        run_samples(30);
        $display("  at %.3f us: sel %b, code %0d, valid %b", $realtime * 1.0e-3, channel_out[7:0], channel_out[11:8],
                 channel_out[12]);

        // Count the outputs that were ever unknown
        unknown_outputs = 0;
        for (int i = 0; i < OUTPUTS; i++) begin
            if (unknown_seen[i]) begin
                unknown_outputs++;
                $display("  unknown: %s, first at %.3f ns", output_name(i), first_seen[i]);
            end
        end
        $display("  %0d checks of the outputs after the first reset edge, %0d samples with a code off mid-scale",
                 checks, moving_samples);
        if (checks < 1000 || moving_samples < 50) begin
            $display("reset test checked the outputs %0d times and saw a code off mid-scale in %0d samples", checks,
                     moving_samples);
            $fatal(1, "the loop did not run");
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
