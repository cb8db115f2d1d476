// Real-number ring VCO
`timescale 1ns/1ps

module ustov_vco_model #(
    parameter real CENTER = 8.0
) (
    input  logic enable,
    input  real  start_phase,
    input  real  gain,
    input  real  scale,
    input  real  offset_mhz,
    input  real  drive,
    input  real  dac,
    input  real  pole_mhz,
    input  real  duty,
    input  real  tap_lag,
    input  real  tap_duty,
    input  real  ph_delay_ns,
    input  real  qd_delay_ns,
    output logic ph,
    output logic qd,
    output int   edges
);

    localparam int NEWTON_STEPS = 60;

    real    target;
    real    course;
    real    frequency;
    real    phase;
    real    stamp;
    real    tau;
    real    delay;
    real    offset [4];
    longint event_index;
    longint generation = 0;
    longint due = 0;
    logic   ph_ring;
    logic   qd_ring;
    bit     running = 1'b0;

    // Tune the ring in MHz
    // K scales the whole control current, so the mid-scale frequency moves with it. scale is
    // this ring's own share of K and offset_mhz its free-running error, both for pair mismatch.
    assign target = gain * scale * (CENTER + offset_mhz + drive - dac);

    // Relax the frequency to its target through the ctl pole, time constant in ns
    function automatic real settle(input real elapsed);
        if (tau <= 0.0)
            return 0.0;
        return $exp(-elapsed / tau);
    endfunction

    // The course is the target in force since the last retune
    function automatic real frequency_at(input real time_ns);
        return course + (frequency - course) * settle(time_ns - stamp);
    endfunction

    function automatic real phase_at(input real time_ns);
        real elapsed;
        if (!running)
            return phase;
        elapsed = time_ns - stamp;
        if (tau <= 0.0)
            return phase + 1.0e-3 * course * elapsed;
        return phase + 1.0e-3 * (course * elapsed + (frequency - course) * tau * (1.0 - settle(elapsed)));
    endfunction

    // Phase in cycles at the present time
    function automatic real phase_now();
        return phase_at($realtime);
    endfunction

    // Fractional phase, for the testbench's records
    function automatic real fraction_now();
        real cycles;
        cycles = phase_now();
        return cycles - $floor(cycles);
    endfunction

    // Phase of a ring event: ph rises, qd rises, ph falls, qd falls
    function automatic real boundary(input longint index);
        longint cycle;
        cycle = index >>> 2;
        return cycle + offset[index & 3];
    endfunction

    // Time from now to a phase, by Newton steps on the settling phase
    // The phase is convex or concave between retunes, so the steps converge from either side.
    function automatic real time_to(input real goal);
        real elapsed;
        real decay;
        real miss;
        if (tau <= 0.0)
            return (goal - phase_now()) / (1.0e-3 * course);
        elapsed = $realtime - stamp;
        for (int step = 0; step < NEWTON_STEPS; step++) begin
            decay = $exp(-elapsed / tau);
            miss  = goal - phase - 1.0e-3 * (course * elapsed + (frequency - course) * tau * (1.0 - decay));
            if (miss < 1.0e-9 && miss > -1.0e-9)
                return elapsed + stamp - $realtime;
            elapsed += miss / (1.0e-3 * (course + (frequency - course) * decay));
        end
        $fatal(1, "VCO edge time did not converge at %t", $realtime);
    endfunction

    // Schedule the next ring event
    // Each schedule carries a new number, so an event that a retune or a stop has overtaken
    // arrives with a stale number and is dropped.
    task automatic schedule();
        generation++;
        if (course <= 0.0 || frequency <= 0.0)
            $fatal(1, "VCO frequency %f MHz at %t", course, $realtime);
        delay = time_to(boundary(event_index));
        due <= #(delay > 0.0 ? delay : 0.0) generation;
    endtask

    // Fold each frequency change into the phase
    always @(target) begin
        if (running) begin
            phase     = phase_now();
            frequency = frequency_at($realtime);
            stamp     = $realtime;
            course    = target;
            schedule();
        end
    end

    // Apply a ring event that is still current, then schedule the one after
    always @(due) begin
        if (running && due == generation) begin
            case (event_index & 3)
                0: ph_ring = 1'b1;
                1: qd_ring = 1'b1;
                2: ph_ring = 1'b0;
                3: qd_ring = 1'b0;
            endcase
            edges += (event_index & 3) == 0;
            event_index++;
            schedule();
        end
    end

    // Pass the edges to the logic after their buffer delays
    always @(ph_ring)
        ph <= #(ph_delay_ns) ph_ring;

    always @(qd_ring)
        qd <= #(qd_delay_ns) qd_ring;

    // Start from the start phase, as the ring does from its pulled-down node, and hold the phase while stopped
    initial begin
        ph_ring = 1'b0;
        qd_ring = 1'b0;
        edges   = 0;
    end

    always @(enable) begin
        if (enable === 1'b1 && !running) begin
            // The decoder needs ph rise, qd rise, ph fall and qd fall in this order within a cycle
            if (tap_lag <= 0.0 || duty <= tap_lag || tap_lag + tap_duty <= duty || tap_lag + tap_duty >= 1.0)
                $fatal(1, "ring timing out of order: duty %f, tap lag %f, tap duty %f", duty, tap_lag, tap_duty);
            offset    = '{0.0, tap_lag, duty, tap_lag + tap_duty};
            tau       = (pole_mhz > 0.0) ? 1.0e3 / (2.0 * 3.14159265358979 * pole_mhz) : 0.0;
            phase     = start_phase;
            course    = target;
            frequency = target;
            stamp     = $realtime;
            running   = 1'b1;
            event_index = 4 * longint'($floor(phase));
            while (boundary(event_index) <= phase)
                event_index++;
            ph_ring = (phase - $floor(phase) < duty);
            qd_ring = (phase - tap_lag - $floor(phase - tap_lag) < tap_duty);
            schedule();
        end else if (enable !== 1'b1 && running) begin
            phase      = phase_now();
            frequency  = 0.0;
            stamp      = $realtime;
            running    = 1'b0;
            generation++;
        end
    end

endmodule
