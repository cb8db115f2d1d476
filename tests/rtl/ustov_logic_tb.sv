// Loop logic test
`timescale 1ns/1ps

module ustov_logic_tb;

    localparam int ERROR_MIN = -32;
    localparam int ERROR_MAX = 92;
    localparam int ERROR_RESET = 32;
    localparam int WORD_MAX = 60;
    localparam int SHOWN_MISSES = 4;
    localparam int PATTERN_LENGTH = 120;
    localparam real TAP_LAG = 4.0 / 14.0;
    localparam real HALF_GAIN = 2.5;
    localparam real SETTLE_NS = 0.01;
    localparam real WATCHDOG_US = 5000.0;

    int    passed = 0;
    int    failed = 0;
    string failing [$];

    task automatic report(input string name, input int misses);
        if (misses == 0) begin
            passed++;
            $display("  pass  %s", name);
        end else begin
            failed++;
            failing.push_back(name);
            $display("  FAIL  %s (%0d misses)", name, misses);
        end
    endtask

    // Quarter count of an ideal ring at phase cycles
    // Two per half cycle of the output, the second once the tap has passed 4/14 cycle.
    function automatic longint quarters_of(input real cycles);
        real halves;
        longint half;
        halves = 2.0 * cycles;
        half   = longint'($floor(halves));
        return 2 * half + ((halves - half) >= 2.0 * TAP_LAG);
    endfunction

    //------------------------------------------------------------------
    // Whole channel: cosim top, two ring models and the DAC model
    //------------------------------------------------------------------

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
    logic        stall_p = 1'b0;
    logic        stall_n = 1'b0;
    logic        held_ph_p;
    logic        held_qd_p;
    logic        held_ph_n;
    logic        held_qd_n;
    logic        drive_ph_p;
    logic        drive_qd_p;
    logic        drive_ph_n;
    logic        drive_qd_n;
    real         gain = 1.0;
    real         input_u = 0.0;
    real         drive_p;
    real         drive_n;
    real         dac_p;
    real         dac_n;
    int          edges_p;
    int          edges_n;
    real         no_pole = 0.0;
    real         tap_lag = TAP_LAG;
    real         half_duty = 0.5;
    real         unit_scale = 1.0;
    real         no_offset = 0.0;
    real         ph_delay = 1.0;
    real         qd_delay = 1.2;
    real         start_p = 0.3;
    real         start_n = 0.8;

    wire [7:0] sel   = channel_out[7:0];
    wire [3:0] code  = channel_out[11:8];
    wire       valid = channel_out[12];

    ustov_cosim channel (.in_vec(channel_in), .out_vec(channel_out));

    assign drive_p =  HALF_GAIN * input_u;
    assign drive_n = -HALF_GAIN * input_u;

    ustov_dac_model dac (.sel, .dac_p, .dac_n);

    ustov_vco_model vco_p (
        .enable(powered), .start_phase(start_p), .gain, .scale(unit_scale), .offset_mhz(no_offset),
        .drive(drive_p), .dac(dac_p), .pole_mhz(no_pole), .duty(half_duty), .tap_lag, .tap_duty(half_duty),
        .ph_delay_ns(ph_delay), .qd_delay_ns(qd_delay), .ph(ph_p), .qd(qd_p), .edges(edges_p)
    );
    ustov_vco_model vco_n (
        .enable(powered), .start_phase(start_n), .gain, .scale(unit_scale), .offset_mhz(no_offset),
        .drive(drive_n), .dac(dac_n), .pole_mhz(no_pole), .duty(half_duty), .tap_lag, .tap_duty(half_duty),
        .ph_delay_ns(ph_delay), .qd_delay_ns(qd_delay), .ph(ph_n), .qd(qd_n), .edges(edges_n)
    );

    // Stall a ring by holding its signals where they are
    always @(posedge stall_p) {held_ph_p, held_qd_p} = {ph_p, qd_p};
    always @(posedge stall_n) {held_ph_n, held_qd_n} = {ph_n, qd_n};

    assign {drive_ph_p, drive_qd_p} = stall_p ? {held_ph_p, held_qd_p} : {ph_p, qd_p};
    assign {drive_ph_n, drive_qd_n} = stall_n ? {held_ph_n, held_qd_n} : {ph_n, qd_n};

    // Drive the clocks and logic inputs
    // The cosimulation shim sets every input at time 0 before any always block waits, so the
    // logic sees no reset edge there. Holding rst_n high from time 0 leaves every flop unknown
    // in Icarus too, until the reset edge at 20 ns.
    ustov_bench_drive #(.START(8'h40)) drive (
        .sleep, .rst_n, .ph_p(drive_ph_p), .qd_p(drive_qd_p), .ph_n(drive_ph_n), .qd_n(drive_qd_n),
        .clk_m, .clk_s, .in_vec(channel_in)
    );

    // Check every DAC selection against the codes
    ustov_dwa_monitor #(.NAME("channel DWA")) channel_dwa (
        .clk_m, .hold_n(rst_n & ~sleep), .load(channel.loop.load), .sel, .code
    );

    // Watch the outputs for unknown states once the first reset has been applied
    bit  reset_seen = 1'b0;
    int  unknown_outputs = 0;
    real first_unknown = -1.0;

    always @(channel_out) begin
        if (reset_seen && $isunknown(channel_out)) begin
            unknown_outputs++;
            if (first_unknown < 0.0)
                first_unknown = $realtime;
        end
    end

    // Watch every edge of both signals of both rings at the synchronizer inputs
    // Each edge must change exactly one sampled bit and move the decoded count by one quadrant,
    // so a clk_m sample taken on it reads one side of it or the other.
    logic [12:0] watched_p;
    logic [12:0] watched_n;
    logic [12:0] before_p;
    logic [12:0] after_p;
    logic [12:0] before_n;
    logic [12:0] after_n;
    logic [7:0]  before_p_quarters;
    logic [7:0]  after_p_quarters;
    logic [7:0]  before_n_quarters;
    logic [7:0]  after_n_quarters;

    assign watched_p = {drive_qd_p, channel.loop.fall_p, channel.loop.rise_p};
    assign watched_n = {drive_qd_n, channel.loop.fall_n, channel.loop.rise_n};

    ustov_quadrant before_p_decoder (
        .rise_gray(before_p[5:0]), .fall_gray(before_p[11:6]), .qd(before_p[12]), .quarters(before_p_quarters)
    );
    ustov_quadrant after_p_decoder (
        .rise_gray(after_p[5:0]), .fall_gray(after_p[11:6]), .qd(after_p[12]), .quarters(after_p_quarters)
    );
    ustov_quadrant before_n_decoder (
        .rise_gray(before_n[5:0]), .fall_gray(before_n[11:6]), .qd(before_n[12]), .quarters(before_n_quarters)
    );
    ustov_quadrant after_n_decoder (
        .rise_gray(after_n[5:0]), .fall_gray(after_n[11:6]), .qd(after_n[12]), .quarters(after_n_quarters)
    );

    int ring_edges [2][4];
    bit reprime [2];

    // Skip the jump of a stalled ring's signals when it is let go
    always @(stall_p)
        reprime[0] = 1'b1;

    always @(stall_n)
        reprime[1] = 1'b1;

    int bit_misses [2];
    int step_misses [2];

    task automatic watch_ring(input int ring);
        logic [12:0] last;
        logic [12:0] now;
        logic [1:0]  signals;
        logic [1:0]  last_signals;
        bit          primed = 1'b0;
        int          shown = 0;
        forever begin
            if (ring == 0)
                @(drive_ph_p or drive_qd_p);
            else
                @(drive_ph_n or drive_qd_n);
            #(SETTLE_NS);
            now     = (ring == 0) ? watched_p : watched_n;
            signals = (ring == 0) ? {drive_ph_p, drive_qd_p} : {drive_ph_n, drive_qd_n};
            if ((ring == 0 ? channel.loop.counter_p.count_rst_n : channel.loop.counter_n.count_rst_n) !== 1'b1
                    || $isunknown(now) || reprime[ring]) begin
                primed = 1'b0;
                reprime[ring] = 1'b0;
            end else if (!primed) begin
                primed = 1'b1;
            end else begin
                // Classify the edge by the signal that moved
                if (signals[1] != last_signals[1])
                    ring_edges[ring][signals[1] ? 0 : 2]++;
                else
                    ring_edges[ring][signals[0] ? 1 : 3]++;

                if (ring == 0) begin
                    before_p = last;
                    after_p  = now;
                end else begin
                    before_n = last;
                    after_n  = now;
                end
                #(SETTLE_NS);
                if ($countones(last ^ now) != 1)
                    bit_misses[ring]++;
                if (ring == 0 ? (8'(after_p_quarters - before_p_quarters) !== 8'd1)
                              : (8'(after_n_quarters - before_n_quarters) !== 8'd1))
                    step_misses[ring]++;
                if (($countones(last ^ now) != 1 || (ring == 0 ? 8'(after_p_quarters - before_p_quarters)
                        : 8'(after_n_quarters - before_n_quarters)) !== 8'd1) && shown < SHOWN_MISSES) begin
                    shown++;
                    $display("    ring %s at %.3f ns: %013b to %013b", ring == 0 ? "p" : "n", $realtime, last, now);
                end
            end
            last = now;
            last_signals = signals;
        end
    endtask

    initial watch_ring(0);
    initial watch_ring(1);

    // Count the codes of every sample while valid is high
    int  valid_codes = 0;
    int  valid_mid_codes_in_stall = 0;
    bit  stalled_now = 1'b0;

    always @(negedge clk_s) begin
        if (valid === 1'b1) begin
            valid_codes++;
            if (stalled_now && code == 4)
                valid_mid_codes_in_stall++;
        end
    end

    // Read codes over whole samples
    task automatic sample_codes(input int count, output real mean, output int lowest_valid,
                                output int invalid);
        int sum = 0;
        lowest_valid = 1;
        invalid = 0;
        for (int i = 0; i < count; i++) begin
            @(negedge clk_s);
            sum += code;
            if (valid !== 1'b1)
                invalid++;
        end
        mean = real'(sum) / count;
    endtask

    task automatic triangular_mean(input int codes [], input int first, output real average);
        real total = 0.0;
        for (int i = 0; i < 32; i++)
            total += codes[first + i] * ((i < 16) ? (i + 1) : (32 - i));
        average = total / 272.0;
    endtask

    // Apply a reset as the benches do: low from 20 ns to 1 us after the run starts
    task automatic run_start();
        rst_n = 1'b1;
        #20.5;
        rst_n = 1'b0;
        #979.0;
        rst_n = 1'b1;
    endtask

    // Time from the reset release to valid
    real released_at;
    real valid_rose_at;

    always @(posedge rst_n)
        released_at = $realtime;

    task automatic check_reset_state(input string when, inout int misses);
        if ($isunknown(channel_out) || sel !== 8'h0f || code !== 4'd4 || valid !== 1'b0) begin
            misses++;
            $display("    %s: sel %b, code %b, valid %b", when, sel, code, valid);
        end
    endtask

    task automatic test_reset_and_loop();
        int  misses = 0;
        real mean;
        int  lowest;
        int  invalid;
        bit  unknown_before;

        $display("reset as an edge after time 0");
        #1;
        powered = 1'b1;
        #9;
        unknown_before = $isunknown(channel_out);
        report($sformatf("outputs unknown before the first reset edge (%b)", channel_out), !unknown_before);
        #10.5;
        reset_seen = 1'b1;
        rst_n = 1'b0;
        #0.5;
        check_reset_state("0.5 ns after the reset edge", misses);
        #500;
        check_reset_state("500 ns into reset", misses);
        #478.5;
        check_reset_state("just before the release", misses);
        report("reset edge at 20.5 ns gives sel 0f, code 4, valid low, nothing unknown", misses);
        rst_n = 1'b1;

        // Settle at +50% FS and time valid
        input_u = 0.5;
        @(posedge valid);
        valid_rose_at = $realtime;
        report($sformatf("valid rises %.3f us after the release, 16 samples", (valid_rose_at - released_at) * 1e-3),
               !((valid_rose_at - released_at) > 16000.0 && (valid_rose_at - released_at) < 17000.0));
        repeat (24) @(negedge clk_s);
        sample_codes(256, mean, lowest, invalid);
        report($sformatf("mean code %.4f at +50%% FS, K nominal, 5.25 expected", mean),
               (mean < 5.22 || mean > 5.28) + invalid);
    endtask

    // Stall one ring or both and see valid fall and return
    task automatic test_stall(input string name, input bit on_p, input bit on_n);
        int  misses = 0;
        int  samples_to_drop = 0;
        int  low_samples = 0;
        real mean;
        int  lowest;
        int  invalid;
        real resumed_at;

        if (valid !== 1'b1) begin
            misses++;
            $display("    %s: valid is low before the stall", name);
        end
        @(negedge clk_m);
        stall_p = on_p;
        stall_n = on_n;
        stalled_now = 1'b1;

        // Valid must fall within two samples and stay low
        while (valid === 1'b1 && samples_to_drop < 4) begin
            @(negedge clk_s);
            samples_to_drop++;
        end
        if (samples_to_drop > 2) begin
            misses++;
            $display("    %s: valid still high %0d samples into the stall", name, samples_to_drop);
        end
        for (int i = 0; i < 6; i++) begin
            @(negedge clk_s);
            low_samples += (valid === 1'b0);
        end
        if (low_samples != 6) begin
            misses++;
            $display("    %s: valid high in %0d of 6 stalled samples", name, 6 - low_samples);
        end
        if (channel.loop.subtractor.error !== 8'(ERROR_RESET)) begin
            misses++;
            $display("    %s: error %0d while stalled, %0d expected", name, channel.loop.subtractor.error,
                     ERROR_RESET);
        end
        report($sformatf("%s stalled drops valid after %0d samples and holds the error at reset", name, samples_to_drop),
               misses);

        // Resume and time the return of valid
        misses = 0;
        @(negedge clk_m);
        stall_p = 1'b0;
        stall_n = 1'b0;
        stalled_now = 1'b0;
        resumed_at = $realtime;
        @(posedge valid);
        valid_rose_at = $realtime;
        if (valid_rose_at - resumed_at < 15000.0 || valid_rose_at - resumed_at > 18000.0) begin
            misses++;
            $display("    %s: valid returns %.3f us after the rings run again", name,
                     (valid_rose_at - resumed_at) * 1e-3);
        end
        repeat (24) @(negedge clk_s);
        sample_codes(128, mean, lowest, invalid);
        if (mean < 5.2 || mean > 5.3 || invalid > 0) begin
            misses++;
            $display("    %s: mean code %.4f after the return, %0d invalid samples", name, mean, invalid);
        end
        report($sformatf("%s running again returns valid after %.3f us, mean code %.4f", name,
                         (valid_rose_at - resumed_at) * 1e-3, mean), misses);
    endtask

    // Drive +150% then -150% FS at -40% K and keep valid high through the reversal
    task automatic test_reversal(input real k_gain, input string name);
        int  codes [];
        int  misses = 0;
        int  invalid = 0;
        int  fewest_p = 1000;
        int  fewest_n = 1000;
        real high_end;
        real low_end;

        gain = k_gain;
        input_u = 1.5;
        run_start();
        wait (valid === 1'b1);
        codes = new[100];
        for (int i = 0; i < 100; i++) begin
            if (i == 34)
                input_u = -1.5;
            @(negedge clk_s);
            codes[i] = code;
            invalid += (valid !== 1'b1);
        end
        triangular_mean(codes, 2, high_end);
        triangular_mean(codes, 68, low_end);
        if (invalid > 0) begin
            misses++;
            $display("    %s: valid low in %0d samples", name, invalid);
        end
        report($sformatf("%s: valid held over 100 samples through the reversal", name), misses);
        report($sformatf("%s: +150%% FS ends at %.4f, at least 6", name, high_end), high_end < 6.0);
        report($sformatf("%s: -150%% FS ends at %.4f, at most 2", name, low_end), low_end > 2.0);
    endtask

    //------------------------------------------------------------------
    // Pseudo-DCO word sweep
    //------------------------------------------------------------------

    logic       slice_clk = 1'b0;
    logic       slice_rst_n = 1'b0;
    logic [3:0] slice_rate;
    logic       sweep_load = 1'b0;
    logic [5:0] sweep_next = '0;
    logic [5:0] sweep_din = '0;
    logic [3:0] sweep_s_b;
    logic [3:0] sweep_sample;
    int         sweep_enables = 0;
    int         frame_enables = 0;

    ustov_seqgen slice_seqgen (.clk_m(slice_clk), .rst_n(slice_rst_n), .rate(slice_rate));

    ustov_pseudo_dco sweep_dco (
        .clk_m(slice_clk), .rst_n(slice_rst_n), .load(sweep_load), .rate(slice_rate), .din(sweep_din),
        .s_b(sweep_s_b)
    );

    // Load the swept word like the loop does
    always_ff @(posedge slice_clk) begin
        if (sweep_load) begin
            sweep_din     <= sweep_next;
            sweep_sample  <= sweep_s_b;
            frame_enables <= sweep_enables + sweep_dco.enable;
            sweep_enables <= 0;
        end else begin
            sweep_enables <= sweep_enables + sweep_dco.enable;
        end
    end

    task automatic slice_restart();
        @(negedge slice_clk);
        slice_rst_n = 1'b0;
        repeat (3) @(negedge slice_clk);
        slice_rst_n = 1'b1;
        repeat (5) @(negedge slice_clk);
    endtask

    // Hold each word for four samples so that every remainder reaches it
    task automatic test_words();
        localparam int FRAMES = 4;
        longint     edges_ref = 0;
        longint     edges_last;
        int         remainder_ref = 0;
        int         word_ref;
        int         word;
        int         rate_counts [4];
        int         overlaps = 0;
        int         misses = 0;
        logic [3:0] sample_last;

        $display("pseudo-DCO word sweep");
        slice_restart();
        for (int load = 0; load <= (WORD_MAX + 1) * FRAMES; load++) begin
            for (int k = 0; k < 4; k++)
                rate_counts[k] = 0;

            for (int cycle = 0; cycle < 16; cycle++) begin
                @(negedge slice_clk);
                for (int k = 0; k < 4; k++)
                    rate_counts[k] += slice_rate[k];
                if ($countones(slice_rate) > 1)
                    overlaps++;

                // Load the next word on a sampling edge
                if (cycle == 0) begin
                    sweep_next = 6'(load / FRAMES);
                    sweep_load = 1'b1;
                end

                // Check the frame that the load edge closed
                if (cycle == 1) begin
                    sweep_load = 1'b0;
                    if (load == 0) begin
                        remainder_ref = sweep_dco.remainder;
                        edges_ref     = sweep_dco.edges;
                    end else begin
                        word           = (load - 1) / FRAMES;
                        word_ref       = (remainder_ref + word) / 4;
                        edges_last     = edges_ref;
                        edges_ref     += word_ref;
                        remainder_ref  = (remainder_ref + word) % 4;
                        if (frame_enables != word_ref || $isunknown(sweep_sample)
                                || 4'(sweep_sample - sample_last) != 4'((edges_ref >>> 1) - (edges_last >>> 1))
                                || sweep_dco.remainder !== 2'(remainder_ref)) begin
                            misses++;
                            $display("    DIN %.2f frame %0d: %0d enables (%0d expected), S_b step %0d (%0d), remainder %0d (%0d)",
                                     word / 4.0, (load - 1) % FRAMES, frame_enables, word_ref,
                                     4'(sweep_sample - sample_last), (edges_ref >>> 1) - (edges_last >>> 1),
                                     sweep_dco.remainder, remainder_ref);
                        end
                        if (load % (4 * FRAMES) == 0 || load == (WORD_MAX + 1) * FRAMES) begin
                            report($sformatf("DIN %0d.00 to %.2f give the right enables, S_b steps and remainders",
                                             (load - 1) / (4 * FRAMES), ((load - 1) / FRAMES) / 4.0), misses);
                            misses = 0;
                        end
                    end
                    sample_last = sweep_sample;
                end
            end

            // Check each rate fired its share of the period
            for (int k = 0; k < 4; k++) begin
                if (rate_counts[k] != (1 << k)) begin
                    overlaps++;
                    $display("    rate %0d fired %0d times in 16 cycles", k, rate_counts[k]);
                end
            end
        end
        report("eigen rates never overlap and each fires its share", overlaps);
    endtask

    //------------------------------------------------------------------
    // Error register, DCO and differentiator against an integer loop
    //------------------------------------------------------------------

    logic       capture = 1'b0;
    logic       update = 1'b0;
    logic [7:0] quarters_p = '0;
    logic [7:0] quarters_n = '0;
    logic [5:0] din;
    logic [3:0] s_b;
    logic [3:0] y;
    logic [3:0] slice_code;
    logic       slice_stalled;

    ustov_subtractor #(.ERROR_MIN(ERROR_MIN), .ERROR_MAX(ERROR_MAX)) subtractor (
        .clk_m(slice_clk), .rst_n(slice_rst_n), .capture, .update, .quarters_p, .quarters_n, .y, .din,
        .stalled(slice_stalled)
    );

    ustov_pseudo_dco dco (
        .clk_m(slice_clk), .rst_n(slice_rst_n), .load(capture), .rate(slice_rate), .din, .s_b
    );

    ustov_differentiator differentiator (
        .clk_m(slice_clk), .rst_n(slice_rst_n), .capture, .update, .s_b, .y, .code(slice_code)
    );

    always #31.25 slice_clk = ~slice_clk;

    function automatic int saturate(input int value);
        if (value > ERROR_MAX)
            return ERROR_MAX;
        if (value < ERROR_MIN)
            return ERROR_MIN;
        return value;
    endfunction

    function automatic int clamp_word(input int value);
        if (value < 0)
            return 0;
        if (value > WORD_MAX)
            return WORD_MAX;
        return value;
    endfunction

    // Coverage over the loop patterns
    int words_at_zero = 0;
    int words_at_top = 0;
    int words_with_fraction = 0;
    int errors_at_min = 0;
    int errors_at_max = 0;
    int count_wraps = 0;
    int plain_wraps = 0;
    int slice_stalls = 0;

    real pattern [PATTERN_LENGTH];

    // Run the loop slice against an integer reference
    // The ring pair is ideal and sees the code of the last sample, so the reference
    // needs no knowledge of the RTL beyond its outputs.
    task automatic run_pattern(input string name, input real k_gain, input real first_p, input real first_n);
        real    phase_p = first_p;
        real    phase_n = first_n;
        longint count_p;
        longint count_n;
        longint last_p;
        longint last_n;
        longint phase_first;
        longint dco_first;
        longint dco_edges;
        longint dco_last;
        longint plain_error;
        bit     saturated = 1'b0;
        int     error_ref = ERROR_RESET;
        int     word_ref = ERROR_RESET;
        int     remainder_ref;
        int     y_ref;
        int     y_dac = 4;
        int     misses = 0;
        int     overdrive_misses = 0;
        int     shown = 0;

        slice_restart();
        count_p = quarters_of(phase_p);
        count_n = quarters_of(phase_n);

        for (int n = 0; n <= PATTERN_LENGTH; n++) begin
            real u;
            u = (n == 0) ? pattern[0] : pattern[n-1];

            // Advance the ring pair by one sample
            if (n > 0) begin
                phase_p += k_gain * (8.0 + HALF_GAIN * u + 0.5 * (4 - y_dac));
                phase_n += k_gain * (8.0 - HALF_GAIN * u - 0.5 * (4 - y_dac));
            end
            last_p  = count_p;
            last_n  = count_n;
            count_p = quarters_of(phase_p);
            count_n = quarters_of(phase_n);
            if (count_p / 256 != last_p / 256 || count_n / 256 != last_n / 256)
                count_wraps++;
            quarters_p = 8'(count_p);
            quarters_n = 8'(count_n);

            // Strobe the sample
            @(negedge slice_clk);
            capture = 1'b1;
            update  = (n > 0);
            #1;
            slice_stalls += update && slice_stalled !== 1'b0;
            @(negedge slice_clk);
            capture = 1'b0;
            update  = 1'b0;

            if (n == 0) begin
                dco_edges     = dco.edges;
                dco_first     = dco_edges;
                remainder_ref = dco.remainder;
                phase_first   = count_p - count_n;
            end else begin
                // Predict the DCO pulses from the last word and remainder
                dco_last      = dco_edges;
                dco_edges    += (remainder_ref + word_ref) / 4;
                remainder_ref = (remainder_ref + word_ref) % 4;
                y_ref         = int'((dco_edges >>> 1) - (dco_last >>> 1));

                // Integrate the reference error in quarter cycles
                error_ref = saturate(error_ref + int'((count_p - last_p) - (count_n - last_n)) - 4 * (y_ref - 4));

                if (slice_code !== 4'(y_ref) || subtractor.error !== 8'(error_ref)
                        || din !== 6'(clamp_word(error_ref)) || dco.remainder !== 2'(remainder_ref)) begin
                    misses++;
                    if (shown < SHOWN_MISSES) begin
                        shown++;
                        $display("    %s sample %0d: y %0d (ref %0d), error %0d (ref %0d), din %0d, remainder %0d (ref %0d)",
                                 name, n, slice_code, y_ref, subtractor.error, error_ref, din,
                                 dco.remainder, remainder_ref);
                    end
                end

                // Check the word stays at the driven end in overdrive
                if (n > 10 && pattern[n-1] == pattern[n-11] && (u > 1.0 || u < -1.0)) begin
                    if ((u > 0 && din <= ERROR_RESET) || (u < 0 && din >= ERROR_RESET)) begin
                        overdrive_misses++;
                        if (shown < SHOWN_MISSES) begin
                            shown++;
                            $display("    %s sample %0d: din %0d on the wrong side at u %0.2f", name, n, din, u);
                        end
                    end
                end

                // Compare with the unbounded error while nothing has saturated
                plain_error = ((count_p - count_n) - phase_first)
                              - 4 * ((dco_edges >>> 1) - (dco_first >>> 1) - 4 * n) + ERROR_RESET;
                if (error_ref == ERROR_MIN || error_ref == ERROR_MAX)
                    saturated = 1'b1;
                if (!saturated && plain_error != error_ref) begin
                    misses++;
                    if (shown < SHOWN_MISSES) begin
                        shown++;
                        $display("    %s sample %0d: error %0d, unbounded form %0d", name, n, error_ref, plain_error);
                    end
                end

                // Record what the patterns reached
                if (plain_error > 127 || plain_error < -128)
                    plain_wraps++;
                words_at_zero       += (din == 0);
                words_at_top        += (din == WORD_MAX);
                words_with_fraction += (din[1:0] != 0);
                errors_at_min       += (error_ref == ERROR_MIN);
                errors_at_max       += (error_ref == ERROR_MAX);
            end
            word_ref = clamp_word(error_ref);
            y_dac    = (n == 0) ? 4 : y_ref;
            repeat (14) @(negedge slice_clk);
        end
        report(name, misses + overdrive_misses);
    endtask

    task automatic fill(input int first, input int length, input real u);
        for (int i = first; i < first + length; i++)
            pattern[i] = u;
    endtask

    task automatic test_patterns();
        $display("error register and DCO against an integer loop");
        fill(0, 120, 0.0);
        run_pattern("mid-scale, K nominal", 1.0, 0.25, 0.75);

        fill(0, 30, 0.0);
        fill(30, 90, -1.0);
        run_pattern("-FS step, K -40%", 0.6, 0.1, 0.6);
        run_pattern("-FS step, K nominal", 1.0, 0.3, 0.9);
        run_pattern("-FS step, K +25%", 1.25, 0.5, 0.2);
        run_pattern("-FS step, K +40%", 1.4, 0.7, 0.4);

        fill(0, 20, 0.0);
        fill(20, 50, 1.5);
        fill(70, 50, -1.5);
        run_pattern("+150% then -150% FS, K -40%", 0.6, 0.2, 0.1);
        run_pattern("+150% then -150% FS, K nominal", 1.0, 0.4, 0.8);
        run_pattern("+150% then -150% FS, K +40%", 1.4, 0.6, 0.3);

        fill(0, 20, 0.0);
        fill(20, 50, -1.5);
        fill(70, 30, 1.5);
        fill(100, 20, 0.5);
        run_pattern("-150% then +150% then +50% FS, K +50%", 1.5, 0.9, 0.5);

        fill(0, 120, 0.37);
        run_pattern("+37% FS, K +0.2%", 1.002, 0.15, 0.65);

        $display("coverage");
        report($sformatf("DCO word held at 0 (%0d samples)", words_at_zero), words_at_zero == 0);
        report($sformatf("DCO word held at 15.00 (%0d samples)", words_at_top), words_at_top == 0);
        report($sformatf("DCO word with a fraction (%0d samples)", words_with_fraction), words_with_fraction == 0);
        report($sformatf("error saturated low (%0d samples)", errors_at_min), errors_at_min == 0);
        report($sformatf("error saturated high (%0d samples)", errors_at_max), errors_at_max == 0);
        report($sformatf("quarter counts wrapped modulo 256 (%0d times)", count_wraps), count_wraps == 0);
        report($sformatf("an 8-bit error would have wrapped (%0d samples)", plain_wraps), plain_wraps == 0);
        report($sformatf("no running ring read as stalled (%0d samples)", slice_stalls), slice_stalls);
    endtask

    //------------------------------------------------------------------
    // Readout sampled exactly on ring edges
    //------------------------------------------------------------------

    logic        ring_ph = 1'b0;
    logic        ring_qd = 1'b0;
    logic        ring_rst_n = 1'b0;
    logic [2:0]  sample_clk = '0;
    logic [5:0]  ring_rise;
    logic [5:0]  ring_fall;
    logic [12:0] ring_sample [3];
    logic [7:0]  ring_quarters [3];
    longint      ring_count = 0;
    bit          ring_counting = 1'b0;

    ustov_phase_counter ring_counter (.ph(ring_ph), .rst_n(ring_rst_n), .rise_gray(ring_rise), .fall_gray(ring_fall));

    for (genvar i = 0; i < 3; i++) begin : sampler
        ustov_sync #(.WIDTH(13)) sync (
            .clk(sample_clk[i]), .rst_n(ring_rst_n), .d({ring_qd, ring_fall, ring_rise}), .q(ring_sample[i])
        );
        ustov_quadrant decoder (
            .rise_gray(ring_sample[i][5:0]), .fall_gray(ring_sample[i][11:6]), .qd(ring_sample[i][12]),
            .quarters(ring_quarters[i])
        );
    end

    // Count ring events from the counters' release, the truth for each sample
    always @(posedge ring_counter.count_rst_n)
        ring_counting = 1'b1;

    always @(ring_ph or ring_qd)
        if (ring_counting)
            ring_count++;

    // Event time of a ring running at a fixed rate, rounded to the time step
    function automatic real event_time(input real origin, input real frequency, input longint index, input real lag);
        real offsets [4];
        real cycles;
        offsets = '{0.0, lag, 0.5, 0.5 + lag};
        cycles  = (index >>> 2) + offsets[index & 3];
        return $floor((origin + 1.0e3 * cycles / frequency) * 1.0e3 + 0.5) * 1.0e-3;
    endfunction

    task automatic run_ring(input real origin, input real frequency, input real lag, input longint events);
        for (longint j = 0; j < events; j++) begin
            #(event_time(origin, frequency, j, lag) - $realtime);
            case (j & 3)
                0: ring_ph = 1'b1;
                1: ring_qd = 1'b1;
                2: ring_ph = 1'b0;
                3: ring_qd = 1'b0;
            endcase
        end
    endtask

    // Sample one event 1 ps early, exactly on it and 1 ps late, then move each sample through its synchronizer
    task automatic sample_event(input real at);
        #(at - 0.001 - $realtime);
        sample_clk[0] = 1'b1;
        #0.001;
        sample_clk[1] = 1'b1;
        #0.001;
        sample_clk[2] = 1'b1;
        #1;
        sample_clk = '0;
        #1;
        sample_clk = '1;
        #0.5;
        sample_clk = '0;
    endtask

    task automatic test_edges(input real frequency, input real lag);
        real    origin;
        longint count_before;
        longint count_after;
        int     misses = 0;
        int     on_before = 0;
        int     on_after = 0;
        int     counts [4] = '{0, 0, 0, 0};
        int     shown = 0;

        // Start the ring low with both counters in reset, then release them
        ring_ph = 1'b0;
        ring_qd = 1'b0;
        ring_rst_n = 1'b1;
        #1;
        ring_rst_n = 1'b0;
        ring_counting = 1'b0;
        ring_count = 0;
        #10;
        ring_rst_n = 1'b1;
        origin = $floor($realtime) + 10.0;
        fork
            run_ring(origin, frequency, lag, 96);
            begin
                // Let two falling edges release the counters, then sample every event count_after
                for (longint j = 12; j < 92; j++) begin
                    #(event_time(origin, frequency, j, lag) - 2.0 - $realtime);
                    count_before = ring_count;
                    sample_event(event_time(origin, frequency, j, lag));
                    count_after = ring_count;
                    counts[j & 3]++;
                    if (ring_quarters[0] !== 8'(count_before) || ring_quarters[2] !== 8'(count_after)
                            || (ring_quarters[1] !== 8'(count_before) && ring_quarters[1] !== 8'(count_after))) begin
                        misses++;
                        if (shown < SHOWN_MISSES) begin
                            shown++;
                            $display("    event %0d: early %0d, on %0d, late %0d, expected %0d then %0d",
                                     j, ring_quarters[0], ring_quarters[1], ring_quarters[2], 8'(count_before), 8'(count_after));
                        end
                    end
                    on_before += (ring_quarters[1] === 8'(count_before));
                    on_after  += (ring_quarters[1] === 8'(count_after));
                end
            end
        join
        report($sformatf("%.2f MHz, tap lag %.3f: %0d ph rises, %0d qd rises, %0d ph falls, %0d qd falls sampled on the edge, within one quadrant (on-edge reads %0d count_before, %0d count_after)",
                         frequency, lag, counts[0], counts[1], counts[2], counts[3], on_before, on_after), misses);
    endtask

    //------------------------------------------------------------------
    // DWA pointer
    //------------------------------------------------------------------

    task automatic report_dwa(input string name, input int loads, input int count_misses, input int pointer_misses,
                              input int spread, input int fewest, input int most, input int least_loads);
        report($sformatf("%s: %0d loads each select as many cells as the code", name, loads),
               count_misses + (loads < least_loads));
        report($sformatf("%s: each selection starts where the last ended, so the pointer advances by the code", name),
               pointer_misses);
        report($sformatf("%s: every cell used equally, within one use (widest spread %0d, %0d to %0d uses since the last reset)",
                         name, spread, fewest, most), spread > 1);
    endtask

    logic       dwa_rst_n = 1'b1;
    logic       dwa_load = 1'b0;
    logic [3:0] dwa_count = 4'd0;
    logic [7:0] dwa_sel;

    ustov_dwa dwa_alone (.clk_m(slice_clk), .rst_n(dwa_rst_n), .load(dwa_load), .count(dwa_count), .sel(dwa_sel));

    ustov_dwa_monitor #(.NAME("DWA alone")) dwa_alone_monitor (
        .clk_m(slice_clk), .hold_n(dwa_rst_n), .load(dwa_load), .sel(dwa_sel), .code(dwa_count)
    );

    // Drive counts 0 to 8 from a fixed pseudo-random sequence, skipping some loads
    // Counts change 40 ns after the rising clock edge, after the monitor has checked the last
    // load on the falling edge and before the DWA register samples the next one.
    task automatic run_dwa(input int cycles, inout int seed);
        for (int i = 0; i < cycles; i++) begin
            @(posedge slice_clk);
            #40;
            seed      = (seed * 1103515245 + 12345) & 32'h7fffffff;
            dwa_count = 4'((seed >> 16) % 9);
            dwa_load  = ((seed >> 8) & 3) != 0;
        end
        @(posedge slice_clk);
        #40;
        dwa_load = 1'b0;
        repeat (2) @(posedge slice_clk);
    endtask

    task automatic test_dwa();
        int         seed = 1;
        int         misses = 0;
        logic [7:0] reset_sel;

        $display("DWA pointer on its own");

        // Reset it and check the reset selection
        @(posedge slice_clk);
        #40;
        dwa_rst_n = 1'b0;
        #1;
        reset_sel = dwa_sel;
        repeat (2) @(posedge slice_clk);
        #40;
        dwa_rst_n = 1'b1;
        report($sformatf("reset selects cells 0 to 3 (%b)", reset_sel), reset_sel !== 8'h0f);

        // Load every pair of start cell and count
        dwa_alone_monitor.clear();
        run_dwa(1000, seed);
        report($sformatf("every pair of start cell and count 0 to 8 loaded (%0d of 72 missing)",
                         dwa_alone_monitor.pairs_missing()), dwa_alone_monitor.pairs_missing());
        report_dwa("DWA alone", dwa_alone_monitor.loads, dwa_alone_monitor.count_misses,
                   dwa_alone_monitor.pointer_misses, dwa_alone_monitor.spread, dwa_alone_monitor.fewest,
                   dwa_alone_monitor.most, 200);

        // Reset it in mid-run and start again from cell 0
        misses = 0;
        @(posedge slice_clk);
        #40;
        dwa_rst_n = 1'b0;
        #1;
        misses += (dwa_sel !== 8'h0f);
        @(posedge slice_clk);
        #40;
        dwa_rst_n = 1'b1;
        dwa_alone_monitor.clear();
        run_dwa(100, seed);
        report($sformatf("reset in mid-run selects cells 0 to 3 again and the next %0d loads start from cell 0",
                         dwa_alone_monitor.loads), misses + dwa_alone_monitor.pointer_misses + dwa_alone_monitor.count_misses);
    endtask

    //------------------------------------------------------------------
    // Two channels on one sequence generator
    //------------------------------------------------------------------

    logic       shared_rst_n = 1'b1;
    logic       pair_powered = 1'b0;
    logic [1:0] pair_rst_n = 2'b11;
    logic [3:0] shared_rate;
    real        input_a = 0.5;
    real        input_b = -0.3;

    ustov_seqgen shared_seqgen (.clk_m, .rst_n(shared_rst_n), .rate(shared_rate));

    for (genvar c = 0; c < 2; c++) begin : pair
        logic       ph_p;
        logic       qd_p;
        logic       ph_n;
        logic       qd_n;
        logic [7:0] sel;
        logic [3:0] code;
        logic       valid;
        real        drive_p;
        real        drive_n;
        real        dac_p;
        real        dac_n;
        real        start_p;
        real        start_n;
        int         edges_p;
        int         edges_n;

        assign drive_p = HALF_GAIN * (c == 0 ? input_a : input_b);
        assign drive_n = -drive_p;
        assign start_p = 0.15 + 0.4 * c;
        assign start_n = 0.55 + 0.3 * c;

        ustov_loop loop (
            .ph_p, .qd_p, .ph_n, .qd_n, .clk_m, .clk_s, .rst_n(pair_rst_n[c]), .sleep(1'b0), .rate(shared_rate),
            .sel, .code, .valid
        );

        ustov_dac_model dac (.sel, .dac_p, .dac_n);

        ustov_vco_model vco_p (
            .enable(pair_powered), .start_phase(start_p), .gain(1.0), .scale(1.0), .offset_mhz(0.0),
            .drive(drive_p), .dac(dac_p), .pole_mhz(0.0), .duty(0.5), .tap_lag(TAP_LAG), .tap_duty(0.5),
            .ph_delay_ns(1.0), .qd_delay_ns(1.2), .ph(ph_p), .qd(qd_p), .edges(edges_p)
        );
        ustov_vco_model vco_n (
            .enable(pair_powered), .start_phase(start_n), .gain(1.0), .scale(1.0), .offset_mhz(0.0),
            .drive(drive_n), .dac(dac_n), .pole_mhz(0.0), .duty(0.5), .tap_lag(TAP_LAG), .tap_duty(0.5),
            .ph_delay_ns(1.0), .qd_delay_ns(1.2), .ph(ph_n), .qd(qd_n), .edges(edges_n)
        );

        ustov_dwa_monitor #(.NAME(c == 0 ? "channel A DWA" : "channel B DWA")) dwa (
            .clk_m, .hold_n(pair_rst_n[c]), .load(loop.load), .sel, .code
        );
    end

    // Read both channels over whole samples
    task automatic sample_pair(input int count, output real mean_a, output real mean_b, output int invalid_a,
                               output int invalid_b);
        int sum_a = 0;
        int sum_b = 0;
        invalid_a = 0;
        invalid_b = 0;
        for (int i = 0; i < count; i++) begin
            @(negedge clk_s);
            sum_a += pair[0].code;
            sum_b += pair[1].code;
            invalid_a += (pair[0].valid !== 1'b1);
            invalid_b += (pair[1].valid !== 1'b1);
        end
        mean_a = real'(sum_a) / count;
        mean_b = real'(sum_b) / count;
    endtask

    wire [1:0] pair_valid = {pair[1].valid, pair[0].valid};

    // Wait up to a number of samples for a channel's valid
    task automatic wait_valid(input int channel, input int samples, output int waited);
        waited = 0;
        while (pair_valid[channel] !== 1'b1 && waited < samples) begin
            @(negedge clk_s);
            waited++;
        end
    endtask

    task automatic test_shared();
        real mean_a;
        real mean_b;
        int  invalid_a;
        int  invalid_b;
        int  waited_a;
        int  waited_b;
        real expected_a;
        real expected_b;

        $display("two channels on one sequence generator");
        pair_powered = 1'b1;
        input_a = 0.5;
        input_b = -0.3;

        // Reset the generator and both channels
        @(negedge clk_m);
        shared_rst_n = 1'b0;
        pair_rst_n = 2'b00;
        #1000;

        // Release the generator and each channel on a different clk_m cycle
        @(negedge clk_m);
        shared_rst_n = 1'b1;
        repeat (3) @(negedge clk_m);
        pair_rst_n[0] = 1'b1;
        repeat (6) @(negedge clk_m);
        pair_rst_n[1] = 1'b1;
        pair[0].dwa.clear();
        pair[1].dwa.clear();
        wait_valid(0, 40, waited_a);
        wait_valid(1, 40, waited_b);
        repeat (24) @(negedge clk_s);
        sample_pair(256, mean_a, mean_b, invalid_a, invalid_b);
        expected_a = 4.0 + HALF_GAIN * input_a;
        expected_b = 4.0 + HALF_GAIN * input_b;
        report($sformatf("channel A at +50%% FS: mean code %.4f, %.2f expected, valid throughout", mean_a, expected_a),
               (mean_a < expected_a - 0.03 || mean_a > expected_a + 0.03) + invalid_a + (pair[0].valid !== 1'b1));
        report($sformatf("channel B at -30%% FS: mean code %.4f, %.2f expected, valid throughout", mean_b, expected_b),
               (mean_b < expected_b - 0.03 || mean_b > expected_b + 0.03) + invalid_b + (pair[1].valid !== 1'b1));

        // Reset channel A alone at a new input while channel B runs on
        input_a = -0.62;
        expected_a = 4.0 + HALF_GAIN * input_a;
        @(negedge clk_m);
        pair_rst_n[0] = 1'b0;
        #2000;
        @(negedge clk_m);
        pair_rst_n[0] = 1'b1;
        fork
            sample_pair(64, mean_a, mean_b, invalid_a, invalid_b);
            wait_valid(0, 40, waited_a);
        join
        report($sformatf("channel B runs on through channel A's reset: mean code %.4f, valid throughout", mean_b),
               (mean_b < expected_b - 0.05 || mean_b > expected_b + 0.05) + invalid_b);
        repeat (24) @(negedge clk_s);
        sample_pair(256, mean_a, mean_b, invalid_a, invalid_b);
        report($sformatf("channel A after its own reset at -62%% FS: mean code %.4f, %.2f expected, valid throughout",
                         mean_a, expected_a),
               (mean_a < expected_a - 0.03 || mean_a > expected_a + 0.03) + invalid_a + (pair[0].valid !== 1'b1));
        report($sformatf("channel B still at -30%% FS: mean code %.4f, %.2f expected", mean_b, expected_b),
               (mean_b < expected_b - 0.03 || mean_b > expected_b + 0.03) + invalid_b);

        report_dwa("channel A", pair[0].dwa.loads, pair[0].dwa.count_misses, pair[0].dwa.pointer_misses,
                   pair[0].dwa.spread, pair[0].dwa.fewest, pair[0].dwa.most, 300);
        report_dwa("channel B", pair[1].dwa.loads, pair[1].dwa.count_misses, pair[1].dwa.pointer_misses,
                   pair[1].dwa.spread, pair[1].dwa.fewest, pair[1].dwa.most, 300);
        pair_powered = 1'b0;
    endtask

    //------------------------------------------------------------------
    // Sequence of the test
    //------------------------------------------------------------------

    initial begin
        #(WATCHDOG_US * 1.0e3);
        $display("FAIL  the test ran past %.0f us of simulated time", WATCHDOG_US);
        $fatal(1, "watchdog");
    end

    initial begin
        $display("loop logic test");

        // Run the whole channel from time 0
        test_reset_and_loop();

        $display("stalled rings");
        test_stall("VCO_p", 1'b1, 1'b0);
        test_stall("VCO_n", 1'b0, 1'b1);
        test_stall("both VCOs", 1'b1, 1'b1);
        report($sformatf("no valid mid-scale code while a ring is stalled (%0d)", valid_mid_codes_in_stall),
               valid_mid_codes_in_stall);

        $display("overdrive reversal");
        test_reversal(0.6, "K -40%");
        test_reversal(1.5, "K +50%");

        $display("DAC selection of the whole channel");
        report_dwa("channel", channel_dwa.loads, channel_dwa.count_misses, channel_dwa.pointer_misses,
                   channel_dwa.spread, channel_dwa.fewest, channel_dwa.most, 300);
        report($sformatf("channel: every code from 0 to 8 loaded (%0d missing)", channel_dwa.codes_missing()),
               channel_dwa.codes_missing());

        $display("ring edges at the synchronizer inputs");
        for (int ring = 0; ring < 2; ring++) begin
            report($sformatf("VCO_%s: %0d ph rises, %0d qd rises, %0d ph falls, %0d qd falls each change one sampled bit",
                             ring == 0 ? "p" : "n", ring_edges[ring][0], ring_edges[ring][1], ring_edges[ring][2],
                             ring_edges[ring][3]), bit_misses[ring] + (ring_edges[ring][0] < 1000));
            report($sformatf("VCO_%s: each edge moves the decoded count by one quadrant", ring == 0 ? "p" : "n"),
                   step_misses[ring]);
        end
        report($sformatf("no unknown output after the first reset edge (first at %.3f ns)", first_unknown),
               unknown_outputs);

        // Run the blocks on their own
        powered = 1'b0;
        test_words();
        test_patterns();

        $display("readout sampled on ring edges");
        test_edges(8.0, TAP_LAG);
        test_edges(1.35, TAP_LAG);
        test_edges(20.625, TAP_LAG);
        test_edges(8.0, 0.22);
        test_edges(8.0, 0.35);

        test_dwa();
        test_shared();

        // Name every failing case, then give the figure
        $display("%0d cases, %0d passed, %0d failed", passed + failed, passed, failed);
        foreach (failing[i])
            $display("  failing: %s", failing[i]);
        $display("failures = %0d", failed);
        $finish(0);
    end

endmodule
