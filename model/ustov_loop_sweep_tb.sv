// Ustov loop sweep testbench
`timescale 1ns/1ps

module ustov_loop_sweep_tb;

    // Per-VCO input gain g/2 in MHz per unit input
    localparam real HALF_GAIN = 2.5;

    // Input step at the middle of the bench's 10 ns ramp
    localparam real RAMP_MIDDLE_NS = 5.0;

    // Reset of each run, as the benches' rst_src: high for 20 ns, low to 1 us
    localparam real RESET_FALL_NS = 20.5;
    localparam real RESET_RISE_NS = 999.5;

    // Case settings, times in us
    real gain = 1.0;
    real start_p = 0.0;
    real start_n = 0.0;
    real run_us = 1000.0;
    int  runs = 0;
    real stop_us = 80.0;
    real sleep_us = 0.0;
    real wake_us = -1.0;
    real pole_mhz = 0.0;
    real tap_lag = 4.0 / 14.0;
    real scale_p = 1.0;
    real scale_n = 1.0;
    real offset_p_mhz = 0.0;
    real offset_n_mhz = 0.0;
    real duty_p = 0.5;
    real duty_n = 0.5;
    real tap_lag_p;
    real tap_lag_n;
    real tap_duty_p = 0.5;
    real tap_duty_n = 0.5;
    real dac_scale = 1.0;
    real ph_p_ns = 0.0;
    real qd_p_ns = 0.0;
    real ph_n_ns = 0.0;
    real qd_n_ns = 0.0;
    real level [5] = '{0.0, 0.0, 0.0, 0.0, 0.0};
    real switch_us [5] = '{-1.0, -1.0, -1.0, -1.0, -1.0};

    logic [7:0] in_vec;
    logic clk_m;
    logic clk_s;
    logic rst_n = 1'b0;
    logic sleep = 1'b0;
    logic powered = 1'b0;
    logic enable;
    logic hold;
    logic ph_p;
    logic qd_p;
    logic ph_n;
    logic qd_n;
    logic [7:0] sel;
    logic [3:0] code;
    logic valid;
    real  input_u = 0.0;
    real  drive_p;
    real  drive_n;
    real  dac_p;
    real  dac_n;
    real  sink_p;
    real  sink_n;
    int   edges_p;
    int   edges_n;
    int   starts = 0;
    real  enabled_at = 0.0;
    real  running_ns = 0.0;

    // Loop logic under test
    ustov_cosim cosim (.in_vec, .out_vec({valid, code, sel}));

    // Transconductor, DAC and VCO pair
    // A VCO asleep is stopped, and it restarts from its start phase when sleep is released.
    assign drive_p =  HALF_GAIN * input_u;
    assign drive_n = -HALF_GAIN * input_u;
    assign enable  = powered & ~sleep;
    assign hold    = rst_n & ~sleep;

    ustov_dac_model dac (.sel, .dac_p, .dac_n);

    // Scale the cells against the input gain, as the drawn DAC and transconductor spread apart
    assign sink_p = dac_scale * dac_p;
    assign sink_n = dac_scale * dac_n;

    ustov_vco_model vco_p (
        .enable, .start_phase(start_p), .gain, .scale(scale_p), .offset_mhz(offset_p_mhz), .drive(drive_p),
        .dac(sink_p), .pole_mhz, .duty(duty_p), .tap_lag(tap_lag_p), .tap_duty(tap_duty_p),
        .ph_delay_ns(ph_p_ns), .qd_delay_ns(qd_p_ns), .ph(ph_p), .qd(qd_p), .edges(edges_p)
    );
    ustov_vco_model vco_n (
        .enable, .start_phase(start_n), .gain, .scale(scale_n), .offset_mhz(offset_n_mhz), .drive(drive_n),
        .dac(sink_n), .pole_mhz, .duty(duty_n), .tap_lag(tap_lag_n), .tap_duty(tap_duty_n),
        .ph_delay_ns(ph_n_ns), .qd_delay_ns(qd_n_ns), .ph(ph_n), .qd(qd_n), .edges(edges_n)
    );

    ustov_bench_drive drive (.sleep, .rst_n, .ph_p, .qd_p, .ph_n, .qd_n, .clk_m, .clk_s, .in_vec);

    // Read the case from plusargs
    initial begin
        real value;

        void'($value$plusargs("gain=%f", gain));
        void'($value$plusargs("start_p=%f", start_p));
        void'($value$plusargs("start_n=%f", start_n));
        void'($value$plusargs("run_us=%f", run_us));
        void'($value$plusargs("runs=%d", runs));
        void'($value$plusargs("stop_us=%f", stop_us));
        void'($value$plusargs("sleep_us=%f", sleep_us));
        void'($value$plusargs("wake_us=%f", wake_us));
        void'($value$plusargs("pole_mhz=%f", pole_mhz));
        void'($value$plusargs("tap_lag=%f", tap_lag));
        tap_lag_p = tap_lag;
        tap_lag_n = tap_lag;
        void'($value$plusargs("tap_lag_p=%f", tap_lag_p));
        void'($value$plusargs("tap_lag_n=%f", tap_lag_n));
        void'($value$plusargs("scale_p=%f", scale_p));
        void'($value$plusargs("scale_n=%f", scale_n));
        void'($value$plusargs("offset_p_mhz=%f", offset_p_mhz));
        void'($value$plusargs("offset_n_mhz=%f", offset_n_mhz));
        void'($value$plusargs("duty_p=%f", duty_p));
        void'($value$plusargs("duty_n=%f", duty_n));
        void'($value$plusargs("tap_duty_p=%f", tap_duty_p));
        void'($value$plusargs("tap_duty_n=%f", tap_duty_n));
        void'($value$plusargs("dac_scale=%f", dac_scale));
        void'($value$plusargs("ph_p_ns=%f", ph_p_ns));
        void'($value$plusargs("qd_p_ns=%f", qd_p_ns));
        void'($value$plusargs("ph_n_ns=%f", ph_n_ns));
        void'($value$plusargs("qd_n_ns=%f", qd_n_ns));
        for (int i = 0; i < 5; i++) begin
            if ($value$plusargs($sformatf("level%0d=%%f", i), value))
                level[i] = value;
            if (i > 0 && $value$plusargs($sformatf("switch%0d_us=%%f", i), value))
                switch_us[i] = value;
        end
        if (runs <= 0)
            runs = $rtoi($ceil(stop_us / run_us - 1.0e-9));
        input_u = level[0];
        $display("case gain %.6f start_p %.6f start_n %.6f run %.3f us x %0d stop %.3f sleep %.3f wake %.3f us",
                 gain, start_p, start_n, run_us, runs, stop_us, sleep_us, wake_us);
        $display("ring pole %.3f MHz tap lag %.4f delays ph_p %.3f qd_p %.3f ph_n %.3f qd_n %.3f ns",
                 pole_mhz, tap_lag, ph_p_ns, qd_p_ns, ph_n_ns, qd_n_ns);
        $display("ring p scale %.5f offset %.4f MHz duty %.4f tap lag %.4f tap duty %.4f",
                 scale_p, offset_p_mhz, duty_p, tap_lag_p, tap_duty_p);
        $display("ring n scale %.5f offset %.4f MHz duty %.4f tap lag %.4f tap duty %.4f",
                 scale_n, offset_n_mhz, duty_n, tap_lag_n, tap_duty_n);
        $display("dac scale %.5f", dac_scale);
        if (scale_p <= 0.0 || scale_n <= 0.0 || dac_scale <= 0.0)
            $fatal(1, "ring scales %f and %f and DAC scale %f must be positive", scale_p, scale_n, dac_scale);
        $display("levels %.4f %.4f %.4f %.4f %.4f switched at %.3f %.3f %.3f %.3f us",
                 level[0], level[1], level[2], level[3], level[4],
                 switch_us[1], switch_us[2], switch_us[3], switch_us[4]);
        if (run_us <= 1.0 || stop_us <= 0.0)
            $fatal(1, "runs of %f us", run_us);
        if (wake_us > 0.0 && sleep_us >= wake_us)
            $fatal(1, "sleep at %f us after the wake at %f us", sleep_us, wake_us);
        if (ph_p_ns < 0.0 || qd_p_ns < 0.0 || ph_n_ns < 0.0 || qd_n_ns < 0.0)
            $fatal(1, "negative edge delay");

        // Power the VCOs, which run on through every reset
        #1;
        powered = 1'b1;
    end

    // Reset every run like the benches' rst_src
    // rst_n crosses half a nanosecond ahead of the clk_m edge, as in the fixture.
    initial begin
        #0.1;
        rst_n = 1'b1;
        for (int k = 0; k < runs; k++) begin
            #(k * run_us * 1000.0 + RESET_FALL_NS - $realtime);
            rst_n = 1'b0;
            #(k * run_us * 1000.0 + RESET_RISE_NS - $realtime);
            rst_n = 1'b1;
        end
    end

    // Enter and release sleep just before a clk_m edge
    initial begin
        #0.5;
        if (wake_us > 0.0) begin
            if (sleep_us > 0.0) begin
                #(sleep_us * 1000.0 - 0.5 - $realtime);
                sleep = 1'b1;
            end else begin
                sleep = 1'b1;
            end
            #(wake_us * 1000.0 - 0.5 - $realtime);
            sleep = 1'b0;
        end
    end

    // Step the input level
    // A negative switch time leaves the level as it is.
    initial begin
        #0.5;
        for (int i = 1; i < 5; i++) begin
            if (switch_us[i] > 0.0) begin
                #(switch_us[i] * 1000.0 + RAMP_MIDDLE_NS - $realtime);
                input_u = level[i];
            end
        end
    end

    // Add up the VCOs' running time
    always @(enable) begin
        if (enable === 1'b1) begin
            starts++;
            enabled_at = $realtime;
        end else if (starts > 0) begin
            running_ns += $realtime - enabled_at;
        end
    end

    // Note the count sample, the first clk_m edge after clk_s rises
    bit  sample_pending = 1'b0;
    real counted_at = -1.0;
    real fraction_p = 0.0;
    real fraction_n = 0.0;

    always @(posedge clk_s)
        sample_pending = 1'b1;

    always @(posedge clk_m) begin
        if (sample_pending) begin
            sample_pending = 1'b0;
            fraction_p = vco_p.fraction_now();
            fraction_n = vco_n.fraction_now();
            if (hold === 1'b1)
                counted_at = $realtime;
        end
    end

    // Time each DAC step from the count sample before it
    // Steps that reset or sleep force on sel follow no count sample and are only counted.
    int  dac_changes = 0;
    int  held_changes = 0;
    real lag;
    real lag_min = 1.0e9;
    real lag_max = -1.0e9;

    always @(negedge hold)
        counted_at = -1.0;

    always @(dac_p) begin
        if (counted_at < 0.0) begin
            held_changes++;
        end else begin
            lag = $realtime - counted_at;
            dac_changes++;
            if (lag < lag_min)
                lag_min = lag;
            if (lag > lag_max)
                lag_max = lag;
        end
    end

    // Print a record row at every clk_s edge and every change of reset or sleep
    task automatic row();
        $display("row %.4f %0d %0d %0d %0d %0d %.6f %.6f %.6f %b",
                 $realtime, clk_s, code, valid, rst_n, sleep, input_u, fraction_p, fraction_n, sel);
    endtask

    always @(clk_s or rst_n or sleep)
        if ($realtime > 0.0)
            row();

    // Close the run with its checks
    initial begin
        #(stop_us * 1000.0);
        if (enable === 1'b1)
            running_ns += $realtime - enabled_at;
        $display("edges_p = %0d", edges_p);
        $display("edges_n = %0d", edges_n);
        $display("running_us = %.6f", running_ns * 1.0e-3);
        $display("starts = %0d", starts);
        $display("dac_changes = %0d", dac_changes);
        $display("held_changes = %0d", held_changes);
        if (dac_changes > 0) begin
            $display("dac_lag_min_ns = %.4f", lag_min);
            $display("dac_lag_max_ns = %.4f", lag_max);
        end
        $finish(0);
    end

endmodule
