// Ustov channel real-number model
`timescale 1ns/1ps

module ustov_model (
    input  real        vinp,
    input  real        vinn,
    input  logic       clk_m,
    input  logic       clk_s,
    input  logic       rst_n,
    input  logic       sleep,
    output logic [7:0] sel,
    output logic [3:0] code,
    output logic       valid
);

    localparam real FULL_SCALE_V = 0.4;
    localparam real SAMPLE_HZ = 1.0e6;
    localparam int  CELLS = 8;

    // DAC step a quarter sample after its count sample, as in the loop model
    localparam real DAC_DELAY_NS = 62.5;

    // Flicker sections two a decade from 0.05 Hz to 50 kHz, which holds 1/f from about 0.2 Hz to 10 kHz
    localparam int  SECTIONS = 13;
    localparam real LOWEST_SECTION_HZ = 0.05;
    localparam real SECTION_RATIO = 3.16227766016838;
    localparam real GAUSS_SCALE = 1.0e6;

    // Parameters from the block benches
    real gm_c [4];
    real gm_cm [4];
    real gm_tail_p_ua;
    real gm_tail_n_ua;
    real dac_unit_ua [CELLS];
    real ring_center_ua [2];
    real ring_f0_mhz [2];
    real ring_k1 [2];
    real ring_k2 [2];
    real ring_k3 [2];
    real ring_duty [2];
    real ring_tap_lag [2];
    real ring_tap_duty [2];
    real ctl_pole_mhz;
    real noise_node_flicker_a2;
    real noise_node_white_a2_per_hz;
    int  seed = 1;

    // DAC and noise currents at each control node, in uA
    real dac_p_ua;
    real dac_n_ua;
    real noise_p_ua;
    real noise_n_ua;
    bit  loaded = 1'b0;
    bit  ready = 1'b0;

    // Read the parameter file named by +ustov_params
    function automatic void load(input string path);
        int    file;
        int    found;
        int    count = 0;
        string line;
        string name;
        real   value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "ustov_model: cannot open parameter file %s", path);
        while ($fgets(line, file)) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            found = $sscanf(line, "%s %f", name, value);
            if (found != 2)
                $fatal(1, "ustov_model: unreadable line in %s: %s", path, line);
            count += set_parameter(name, value);
        end
        $fclose(file);
        if (count != 4 + 4 + 2 + CELLS + 2 * 5 + 2 * 3 + 3)
            $fatal(1, "ustov_model: %s gave %0d of the model's parameters", path, count);
    endfunction

    // Keep one named parameter, return 1 if the model uses it
    function automatic int set_parameter(input string name, input real value);
        string ring;
        for (int k = 0; k < 4; k++) begin
            if (name == $sformatf("gm_c%0d_ua", k)) begin gm_c[k] = value; return 1; end
            if (name == $sformatf("gm_cm%0d_ua", k)) begin gm_cm[k] = value; return 1; end
        end
        for (int k = 0; k < CELLS; k++)
            if (name == $sformatf("dac_unit_ua_%0d", k)) begin dac_unit_ua[k] = value; return 1; end
        for (int side = 0; side < 2; side++) begin
            ring = side == 0 ? "ring_p" : "ring_n";
            if (name == $sformatf("%s_center_ua", ring)) begin ring_center_ua[side] = value; return 1; end
            if (name == $sformatf("%s_f0_mhz", ring)) begin ring_f0_mhz[side] = value; return 1; end
            if (name == $sformatf("%s_k1_mhz_per_ua", ring)) begin ring_k1[side] = value; return 1; end
            if (name == $sformatf("%s_k2_mhz_per_ua2", ring)) begin ring_k2[side] = value; return 1; end
            if (name == $sformatf("%s_k3_mhz_per_ua3", ring)) begin ring_k3[side] = value; return 1; end
            if (name == $sformatf("%s_duty", ring)) begin ring_duty[side] = value; return 1; end
            if (name == $sformatf("%s_tap_lag", ring)) begin ring_tap_lag[side] = value; return 1; end
            if (name == $sformatf("%s_tap_duty", ring)) begin ring_tap_duty[side] = value; return 1; end
        end
        if (name == "gm_tail_p_ua") begin gm_tail_p_ua = value; return 1; end
        if (name == "gm_tail_n_ua") begin gm_tail_n_ua = value; return 1; end
        if (name == "ctl_pole_mhz") begin ctl_pole_mhz = value; return 1; end
        if (name == "noise_node_flicker_a2") begin noise_node_flicker_a2 = value; return 1; end
        if (name == "noise_node_white_a2_per_hz") begin noise_node_white_a2_per_hz = value; return 1; end
        return 0;
    endfunction

    initial begin
        string path;
        if (!$value$plusargs("ustov_params=%s", path))
            $fatal(1, "ustov_model: no +ustov_params=FILE");
        void'($value$plusargs("ustov_seed=%d", seed));
        load(path);
        if (gm_c[1] <= 0.0 || gm_tail_p_ua <= 0.0 || gm_tail_n_ua <= 0.0 || ctl_pole_mhz <= 0.0)
            $fatal(1, "ustov_model: transconductor gain %f uA or pole %f MHz out of range", gm_c[1], ctl_pole_mhz);
        loaded = 1'b1;

        // Start the rings a nanosecond later, with the DAC in its reset state and the frequencies set
        dac_p_ua = sink(8'h0f, 1'b1);
        dac_n_ua = sink(8'h0f, 1'b0);
        noise_p_ua = 0.0;
        noise_n_ua = 0.0;
        #1;
        ready = 1'b1;
    end

    // Transconductor
    // Each side's current is the common mode plus or minus half the differential current,
    // both cubic in u = v_diff / 0.4 V. The differential current cannot exceed the two tails.
    real u;
    real gm_diff_ua;
    real gm_limit_ua;
    real gm_common_ua;
    real gm_p_ua;
    real gm_n_ua;

    function automatic real cubic(input real c0, input real c1, input real c2, input real c3, input real x);
        return c0 + x * (c1 + x * (c2 + x * c3));
    endfunction

    always @(vinp or vinn or loaded) begin
        u = (vinp - vinn) / FULL_SCALE_V;
        gm_limit_ua = gm_tail_p_ua + gm_tail_n_ua;
        gm_diff_ua = cubic(gm_c[0], gm_c[1], gm_c[2], gm_c[3], u);
        if (gm_diff_ua > gm_limit_ua)
            gm_diff_ua = gm_limit_ua;
        if (gm_diff_ua < -gm_limit_ua)
            gm_diff_ua = -gm_limit_ua;
        gm_common_ua = cubic(gm_cm[0], gm_cm[1], gm_cm[2], gm_cm[3], u);
        gm_p_ua = gm_common_ua + gm_diff_ua / 2.0;
        gm_n_ua = gm_common_ua - gm_diff_ua / 2.0;
    end

    // DAC, each cell with its own current
    // A cell with sel high sinks from ctlp, otherwise from ctln. An unknown selection, before
    // the first reset, holds the reset state of four cells a side.
    real sink_p_ua;
    real sink_n_ua;

    function automatic real sink(input logic [7:0] cells, input logic side);
        real total;
        total = 0.0;
        for (int k = 0; k < CELLS; k++)
            if (cells[k] == side)
                total += dac_unit_ua[k];
        return total;
    endfunction

    always @(sel or loaded) begin
        sink_p_ua = sink($isunknown(sel) ? 8'h0f : sel, 1'b1);
        sink_n_ua = sink($isunknown(sel) ? 8'h0f : sel, 1'b0);
        dac_p_ua <= #(DAC_DELAY_NS) sink_p_ua;
        dac_n_ua <= #(DAC_DELAY_NS) sink_n_ua;
    end

    // Control-node noise current, white and 1/f, one value a sample
    // A white sample held for one period has the one-sided density 2 var / fs. Each flicker
    // section is a first-order low-pass with variance A ln(ratio), and sections spaced by that
    // ratio sum to A / f.
    real section_p [SECTIONS];
    real section_n [SECTIONS];
    real section_pole [SECTIONS];
    real section_sigma;
    real white_sigma;

    function automatic real gauss();
        return $dist_normal(seed, 0, $rtoi(GAUSS_SCALE)) / GAUSS_SCALE;
    endfunction

    // Start every section from its stationary spread, so the noise needs no settling
    initial begin
        wait (loaded);
        section_sigma = 1.0e6 * $sqrt(noise_node_flicker_a2 * $ln(SECTION_RATIO));
        white_sigma   = 1.0e6 * $sqrt(noise_node_white_a2_per_hz * SAMPLE_HZ / 2.0);
        for (int j = 0; j < SECTIONS; j++) begin
            section_pole[j] = $exp(-2.0 * 3.14159265358979 * LOWEST_SECTION_HZ * (SECTION_RATIO ** j) / SAMPLE_HZ);
            section_p[j] = section_sigma * gauss();
            section_n[j] = section_sigma * gauss();
        end
    end

    // Step every section once a sample
    always @(posedge clk_s) begin
        if (ready) begin
            real total_p;
            real total_n;
            total_p = white_sigma * gauss();
            total_n = white_sigma * gauss();
            for (int j = 0; j < SECTIONS; j++) begin
                section_p[j] = section_pole[j] * section_p[j] + $sqrt(1.0 - section_pole[j] ** 2) * section_sigma * gauss();
                section_n[j] = section_pole[j] * section_n[j] + $sqrt(1.0 - section_pole[j] ** 2) * section_sigma * gauss();
                total_p += section_p[j];
                total_n += section_n[j];
            end
            noise_p_ua = total_p;
            noise_n_ua = total_n;
        end
    end

    // Ring frequency from its net control current, cubic about the ring's middle level
    real control_p_ua;
    real control_n_ua;
    real frequency_p_mhz;
    real frequency_n_mhz;

    always @(gm_p_ua or gm_n_ua or dac_p_ua or dac_n_ua or noise_p_ua or noise_n_ua) begin
        control_p_ua = gm_p_ua - dac_p_ua + noise_p_ua;
        control_n_ua = gm_n_ua - dac_n_ua + noise_n_ua;
        frequency_p_mhz = cubic(ring_f0_mhz[0], ring_k1[0], ring_k2[0], ring_k3[0], control_p_ua - ring_center_ua[0]);
        frequency_n_mhz = cubic(ring_f0_mhz[1], ring_k1[1], ring_k2[1], ring_k3[1], control_n_ua - ring_center_ua[1]);
    end

    // VCO pair, run from the start phase of the pulled-down ring
    // The ring model keeps its own ctl pole, and its frequency law is the one above, so its
    // tuning inputs are set to pass the frequency through.
    logic ph_p;
    logic qd_p;
    logic ph_n;
    logic qd_n;
    logic enable;
    int   edges_p;
    int   edges_n;

    assign enable = ready & ~sleep;

    ustov_vco_model #(.CENTER(0.0)) vco_p (
        .enable, .start_phase(0.0), .gain(1.0), .scale(1.0), .offset_mhz(0.0), .drive(frequency_p_mhz),
        .dac(0.0), .pole_mhz(ctl_pole_mhz), .duty(ring_duty[0]), .tap_lag(ring_tap_lag[0]),
        .tap_duty(ring_tap_duty[0]), .ph_delay_ns(0.0), .qd_delay_ns(0.0), .ph(ph_p), .qd(qd_p), .edges(edges_p)
    );
    ustov_vco_model #(.CENTER(0.0)) vco_n (
        .enable, .start_phase(0.0), .gain(1.0), .scale(1.0), .offset_mhz(0.0), .drive(frequency_n_mhz),
        .dac(0.0), .pole_mhz(ctl_pole_mhz), .duty(ring_duty[1]), .tap_lag(ring_tap_lag[1]),
        .tap_duty(ring_tap_duty[1]), .ph_delay_ns(0.0), .qd_delay_ns(0.0), .ph(ph_n), .qd(qd_n), .edges(edges_n)
    );

    // Loop logic, unchanged
    ustov_cosim cosim (
        .in_vec({sleep, rst_n, clk_s, clk_m, qd_n, ph_n, qd_p, ph_p}),
        .out_vec({valid, code, sel})
    );

endmodule
