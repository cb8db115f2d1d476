// Ring model step test
`timescale 1ns/1ps

module ustov_vco_model_tb;

    real  pole_mhz = 0.0;
    real  duty = 0.5;
    real  tap_lag = 4.0 / 14.0;
    real  tap_duty = 0.5;
    real  ph_delay_ns = 0.0;
    real  qd_delay_ns = 0.0;
    real  step_ns = 400.0;
    real  stop_ns = 1000.0;
    real  drive = 0.0;
    real  dac = 0.0;
    real  gain = 1.0;
    real  scale = 1.0;
    real  offset_mhz = 0.0;
    real  start_phase = 0.0;
    logic enable = 1'b0;
    logic ph;
    logic qd;
    int   edges;

    ustov_vco_model ring (
        .enable, .start_phase, .gain, .scale, .offset_mhz, .drive, .dac, .pole_mhz, .duty, .tap_lag,
        .tap_duty, .ph_delay_ns, .qd_delay_ns,
        .ph, .qd, .edges
    );

    // Print every edge after the start
    always @(ph)
        if ($realtime > 1.0 + ph_delay_ns)
            $display("edge ph %0d %.4f", ph, $realtime);

    always @(qd)
        if ($realtime > 1.0 + qd_delay_ns)
            $display("edge qd %0d %.4f", qd, $realtime);

    // Start at 8 MHz, step to 12 MHz
    initial begin
        void'($value$plusargs("pole_mhz=%f", pole_mhz));
        void'($value$plusargs("duty=%f", duty));
        void'($value$plusargs("tap_lag=%f", tap_lag));
        void'($value$plusargs("tap_duty=%f", tap_duty));
        void'($value$plusargs("scale=%f", scale));
        void'($value$plusargs("offset_mhz=%f", offset_mhz));
        void'($value$plusargs("ph_delay_ns=%f", ph_delay_ns));
        void'($value$plusargs("qd_delay_ns=%f", qd_delay_ns));
        void'($value$plusargs("step_ns=%f", step_ns));
        void'($value$plusargs("stop_ns=%f", stop_ns));
        #1;
        enable = 1'b1;
        #(step_ns - $realtime);
        drive = 4.0;
        #(stop_ns - $realtime);
        $finish(0);
    end

endmodule
