Design review
=============

The plan was reviewed before any circuit existed, by reviewers who saw only the specification and the plan, and fixed afterwards. A second reading of the plan added C1 to C3. A review of the first channel that converts on transistors, with short simulations of each case, added R11 to R24, and two later readings of the revised plan added R25 to R31. A check of the benches against the channel added B1. The table keeps each finding with its failing case, its severity, the fix or the reason for none, and the test or run that covers it, with the state of that test in this landing.

Figures name their run. "CI run" is ``signoff run`` of every configuration inside ``.ci/run`` on a clean clone, started 2026-12-26 at 06:24 UTC, with the drawn core extracted in every bench that instantiates it and the other blocks on their schematics; every figure but those of the span and linearity benches is the same as in the CI runs of 2026-12-25 on the same circuits. Model figures come from the sndr and agreement benches of that run, whose block benches run at the same corner and sample. "Loop sweep" is ``make loop-sweep`` of 2026-12-25 03:17 UTC and its run about each corner's K of 05:28 UTC (doc/loop_model.md). tt is 1.8 V and 25 °C, ss is ss_1v62_0c and ff is ff_1v98_85c.

Severity: **high** breaks a specification row, **medium** eats a budget or hides a fault from a bench, **low** costs margin only.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 38

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and its state
   * - R1
     - The modulo-64 error read unsigned: −1 read as 63, so at −FS with K 20 to 30% high the loop slipped 64 counts and read near +FS.
     - high
     - The error is integrated in quarter counts in a register that saturates at −32 and +92 and never wraps, and the DCO word is that error clamped to 0 to 15.00 (C2).
     - The logic bench (row logic_bench, CI run: 83 cases, 0 failures, met) drives the error through both saturation limits, DIN through 0 and 15.00 and the quarter counts through their wrap: passes. Recovery row, CI run: 201, 33 and 183 samples at tt, ss and ff, missed at tt and ff on the idle pattern of the settled code, not on the error register (doc/failures/recovery_wander_fast.md), listed in signoff/pending after three recorded attempts.
   * - R2
     - Counting edges of the ORed eigen rates merged fm/2 and fm/4 pulses on adjacent cycles, so words 9..15 counted 7, 6 … 1.
     - high
     - The divide-by-2 counts clk_m cycles with the OR as an enable.
     - The logic bench holds every DIN from 0.00 to 15.00 for four samples and checks the enables, S_b steps and remainders: passes.
   * - R3
     - No tail headroom: with a pin at 0.7 V the input device's source leaves the tail too little Vsd at ss, 1.62 V and 0 C.
     - high
     - lvt input pair, standard-Vt tails. The pair's wells now sit on vdda rather than on their sources: the body effect raises \|Vt\| by about 0.25 V at ff with the pin low and only about 0.05 V at ss with the pin high, which closes both ends of the chain; no pair width did with the wells on the sources (doc/front_end.md). This departs from the plan's block table.
     - gm_headroom row, CI run: 0.0532 V, 0.0638 V and 0.0384 V at tt, ss and ff, met, and 0.0021 V at the crossing ff_1v62_85c with the pair at w=256 l=16. Function row at every corner: 0.9852, 0.9907 and 0.9437, met.
   * - R4
     - The loop constants did not follow from the currents, and the stable K range was overstated; with the synchroniser skew, recovery passed 100 samples at +30% K.
     - high
     - Design point ORR 2, 8 cells, d = 0.5, g = 5, poles at 0.71.
     - Loop sweep, K −40% to +50% in 1% steps with the quarter-sample DAC lag, 40 start phases and ctl poles of 2 and 5 MHz: function at least 0.9828, recovery at most 36 samples, wake 47.53 µs. Met.
   * - R5
     - The 32-sample triangular window has a quantization floor near the INL and agreement limits.
     - high
     - ORR 2 with 8 output levels, and the quadrant readout of C1.
     - See C1.
   * - R6
     - The transconductor's sign was inverted, so the code fell as the input rose.
     - high
     - The drains are crossed (vinp device into ctln).
     - step_uniformity goes negative for a falling code (tests/test_measure.py): passes. Planted fault tests/faults/gm_drains_uncrossed.patch, CI run: caught by the vco_span row. model_agreement, CI run: 0.3163% FS at tt, met, so the model and the transistors agree on the sign and the gain.
   * - R7
     - Sleep left iref and some nodes undefined.
     - high
     - iref sinks into the pin and comes from the bench's own supply; the buffer's first stage and one ring node are pulled to a rail in sleep; no lvt device in a gated supply path. R12 opens the iref path itself.
     - Sleep row from a transient after reset, CI run: 3.23, 3.36 and 3.62 nA at tt, ss and ff, met.
   * - R8
     - Noise sizing and wake conflict: large tails load vbp, and the bias current slews it slowly.
     - high
     - A wake boost pulls vbp down until a half tail unit out-draws one DAC unit, then stays off. The tails are now 5.5 units of w=100 l=20 a side (R25), so the boost is what keeps bias_start short; held off on a copy, bias_start reads 65.44 µs at ss.
     - bias_start row, CI run: 9.73, 9.88 and 12.91 µs, met. Wake row: 55.53, 55.53 and 188.53 µs, missed at ff on the idle pattern of the settled code (doc/failures/wake_wander_fast.md), listed in signoff/pending.
   * - R9
     - The power table missed the ring's PMOS-side starving references.
     - low
     - The pull-ups are now unstarved (R23), so those references are gone.
     - Power row at tt, CI run, drawn core extracted: 39.09 µW, met.
   * - R10
     - CI time was budgeted on the wrong bench and had no margin above 2 CPU s a µs.
     - medium
     - Each whole-channel bench keeps its circuit time to what its figure needs.
     - CI wall time and each bench's CPU time: README and doc/block_benches.md (R30).
   * - C1
     - An ideal loop with K 0.2% high and VCO_p leading by 0.75 cycle shows 0.59% FS at mid-scale, and a single start phase hides it.
     - high
     - Quadrant readout: each ring's output is counted on both edges by two Gray counters and its n4 tap is sampled as a level, so an edge changes exactly one sampled bit; the quarter-cycle fraction runs through the error register and the pseudo-DCO's accumulator. Linearity now takes the worst of five window positions a level.
     - The logic bench samples on each edge of both signals: within one quadrant, passes. Loop sweep: the review case reads 0.1469% FS; the floor is 0.258% FS about nominal, 0.319% FS about K −15.7% and up to 0.360% FS in the band that holds the slow corner's K of −27.9%, over the plan's budget of 0.25% FS (recorded miss). inl row, CI run: 0.1187, 0.1400 and 0.3023% FS, met; inl_mismatch met in all 8 samples, worst 0.1986% FS at sample 3, with the linearity bench at a 1 ns step under ngspice's own truncation tolerance (doc/failures/inl_mismatch_floor.md).
   * - C2
     - A +150% FS overdrive at K +40% wrapped the modulo-64 error and read as a negative input.
     - high
     - The error register saturates instead of wrapping.
     - Loop sweep, +150% FS for 250 µs at K +40% and +50%: lowest average 7.500. overdrive rows, CI run: +150% FS ends at 7.5, 6.989 and 7.5, −150% FS at 0.5331, 0.989 and 0, met.
   * - C3
     - Wake and recovery rows passed with VCOs that never restart, since a stalled channel settles at mid-scale to its own final value.
     - medium
     - Both benches end at +50% FS and judge settling against a separate run from reset at that level; valid drops when either ring's count stands still for a whole sample (R21); wake fails when its settled run sits near mid-scale.
     - The logic bench with each ring stalled and both: valid drops, passes. post.py tests of the stalled and stuck-at-mid records: pass. A record that ends outside the band now reads one sample past its end, a figure beyond the limit, and only when the record is at least twice the limit long, so the bench's other figures stay judged.
   * - R11
     - VCO control-path 1/f noise capped SNDR near 61.5 dB: the first cut's diodes alone gave 117 µVrms at tt.
     - high
     - Unstarved pull-ups, and the diode and starving devices as native NMOS units (nfet_05v0_nvt w=1.114 l=20), strongly inverted at ctl, so their 1/f noise is set by length. An lvt path would have needed about 14 pF on ctl and a 0.75 MHz pole. This departs from the plan's block table (nfet_01v8_lvt diode) and from the specification's wording "on the kit's 1.8 V devices" for the first channel; the device is the kit's, run inside its ratings at 1.8 V.
     - vco_noise project row (at most 35 µVrms), CI run: 23.46, 27.02 and 18.80 µVrms, met, with each group printed. The model takes it into sndr as current noise at the control nodes, with a 1/f and a white term fitted to .noise (doc/model.md); sndr, CI run: 71.32, 69.90 and 72.76 dB, met.
   * - R12
     - Sleep left the reference current flowing into the iref pin (2,004 nA at ff).
     - high
     - A series switch opens the iref path in sleep; the sleep and power benches measure the pin through a 0 V source and add it at vdda.
     - Sleep row, CI run: see R7; the pin carries about 0.1 nA of it at ff.
   * - R13
     - The noise row was read at the one code where bias noise cancels.
     - medium
     - The noise bench takes the worst of codes 4, 6 and 8. The bench's own reference source is left out of the row; the iref requirement it implies (at most 27 pA rms from 0.5 to 500 Hz on 1 µA) is in doc/front_end.md.
     - input_noise row, CI run: 25.17, 28.71 and 21.48 µVrms, met.
   * - R14
     - The same deck gave two different figures, because the logic's reset reached the analog side at time 0 in one run only.
     - high
     - rst_n is high for 20 ns and then low, and every whole-channel bench fails unless four cells sit on each side at the end of the first reset.
     - The reset test (row logic_reset) applies reset as an edge at 20 ns and finds no output bit unknown after it, 0 of 13 in the CI run (row logic_reset, met). tests/test_post.py checks the reset-state guard; the two clean-clone runs of 10:01 and 10:51 UTC on the same benches and circuits gave identical figures in every bench.
   * - R15
     - The gm headroom could not be closed at the tails.
     - high
     - Wider pair with its wells on vdda (R3), now w=256 l=16 for the fast, hot, low-supply crossing; long tails kept.
     - gm_headroom row: see R3.
   * - R16
     - One small PMOS-side reference a ring gave about 4% K mismatch.
     - medium
     - The pull-ups are unstarved, so no PMOS-side reference remains; the rings are drawn mirrored about the DAC array's axis, not interleaved (doc/layout.md).
     - inl_mismatch: see C1. sndr_mismatch, CI run: 71.23 to 72.54 dB over the 8 samples, met; each block bench of a sample draws its own devices (doc/model.md, section Limits of the model).
   * - R17
     - Ring nodes carried no wire load, and the DAC reference was not built of DAC units.
     - medium
     - The reference sink and cascode are four DAC unit cells in ustov_dac, fed through the core's nref port; the core is drawn, so the ring nodes carry their extracted wiring (6.6 to 8.9 fF, against the 4.5 fF first estimated), and the ring was retuned for it (doc/failures/vco_drawn_ring_wiring.md).
     - core_span row of the drawn core, CI run: 5.237, 4.536 and 5.851 MHz, met. Function and recovery at ff on the extracted core: see R3 and R1.
   * - R18
     - Recovery and wake depended on where the record ended, and their band used the ideal span.
     - medium
     - Records at least twice the limit long (recovery to 388 µs, wake to 325 µs); band of 0.5% of the span measured in the reference run.
     - Recovery and wake rows at every corner: see R1 and R8.
   * - R19
     - Three measurement guards had no test, and one test passed on a crash.
     - medium
     - Each guard has a test that checks its message, and the stalled-wake test expects the measurement's own error.
     - tests/test_post.py and tests/test_measure.py: pass.
   * - R20
     - A whole-cycle count beside a sampled output level can misread by a whole cycle.
     - high
     - Half-cycle count from both edges of the output; only the tap is sampled as a level.
     - The logic bench: every edge of ph and qd in the whole-channel run moves the decoded count by one quadrant, and reads 1 ps before, on and after each edge fall on either side of it: passes.
   * - R21
     - A stall rule of fewer than 2 counts a sample fires in normal use.
     - high
     - valid drops only when a ring's half-cycle count does not move for a whole sample.
     - The logic bench: each ring stalled alone and both drop valid; the +150% to −150% FS reversal at K −40% and +50% keeps valid high: passes. Recovery at ff: see R1.
   * - R22
     - Twelve times the diode width opens the bottom of the headroom chain.
     - medium
     - The native diode's total width (7.8 µm) is set by the ctl window: 0.463 to 0.524 V at mid-scale over the three corners.
     - gm_headroom: see R3. DAC cascode and sink margins in gm_op, CI run: at least 0.038 V at ff (doc/gm_operating_point.md).
   * - R23
     - The noise area budget covered only the diode.
     - high
     - Unstarved pull-ups take the PMOS-side terms out of the path; the bench sums the diode and the seven starving units by the ring's period equation and prints the pull-ups' trip-point noise apart.
     - vco_noise: see R11.
   * - R24
     - The drawn core would hold devices that its schematic does not.
     - medium
     - The reference units belong to ustov_dac inside ustov_core, with nref a core port.
     - LVS of the core, CI run: 153 devices and 20 ports match.
   * - R25
     - The transconductor was strongly cubic at ss, and no row saw it before the model existed.
     - high
     - 5.5 tail units a side for the same signal current, with a fixed sink of 1.5 units on each control node, so the pair's signal is a smaller fraction of its tail; the tails keep their Vsd over ±90% FS (3.3 nA of sag at ss).
     - gm_hd3 project row (at most −80 dBc), CI run: −86.13, −82.23 and −80.67 dBc, met; at the crossing ff_1v62_85c −78.07 dBc, out of reach in the transconductor after three recorded attempts (doc/failures/gm_cubic_hot_fast.md), listed in signoff/pending. ``make transfer`` of 13:12 UTC: end-point deviation of the level means 0.315, 0.302 and 0.466% FS and HD3 −62.2, −72.2 and −78.3 dBc at tt, ss and ff, over the budgets of 0.25% FS and −76 dBc except HD3 at ff; the record is limited by the window floor (doc/transfer.md). The model's sndr record, which averages over 2^17 samples, reads HD3 of −82.4, −78.7 and −82.5 dBc at tt, ss and ff (doc/model.md).
   * - R26
     - The plan said the loop suppresses the VCOs' nonlinearity.
     - medium
     - The plan states the real division by 1 + 2d; the VCO transfer is budgeted on its own.
     - ``make transfer`` (see R25). The VCO transfer deck (benches/vco_transfer.sp) gives the model each ring's free-running frequency and gain and the pair's shared curvature; the model's sndr record at ss reads HD3 of −78.7 dBc, inside the whole channel's budget of −76 dBc, with the transconductor's own −82 dBc (doc/model.md).
   * - R27
     - The readout floor grows as K falls, and a coarse K grid misses the lock points.
     - high
     - The sweep runs 1% steps over −40% to +50% and 0.1% steps about nominal and each corner's K. The corners' K spread (−27.9% to +13.1% on the drawn core, span bench) is wider than the −8% to +40% that the budget wants, because the transconductor's Gm spreads on top of the ring's K.
     - Loop sweep: floor 0.319% FS about K −15.7% and up to 0.360% FS in 1% steps about the slow corner's K of −27.9%, over the 0.25% FS budget (recorded miss); inl row met at every corner (see C1).
   * - R28
     - The model-moving planted fault could never be caught.
     - medium
     - The fault sits in a block that stays schematic: tests/faults/gm_degeneration_short.patch draws the degeneration resistor at a tenth of its length, and the model takes the transconductor's transfer from its block bench.
     - Planted fault, CI run: caught by the sndr row, 14.86 to 12.84 dB at the three corners against 68. On a patched copy the sndr bench read 13.38 dB at tt, because the sixfold gain overloads the loop at −6 dBFS before the cubic term shows (doc/model.md, section Planted fault).
   * - R29
     - Sizing every control-path device for noise puts the ctl pole near 2 MHz.
     - medium
     - Native control units put 0.64 pF on ctl; the pole is 4.1 to 4.4 MHz on the schematic and about 3.7 MHz with the drawn core's ctl wiring.
     - Loop sweep with poles of 2, 4 and 5 MHz: every bench passes over the K range.
   * - R30
     - CI time was not budgeted for what the remaining work adds.
     - medium
     - Each bench's circuit time, CPU seconds and corners are tabled from the CI run.
     - doc/block_benches.md, sections CI time, Simulator settings and Record lengths: 4,181 s of wall time on 8 cores in the CI run, over the specification's aim of 30 minutes and over an hour, because the linearity bench runs at 6.2 to 6.9 CPU s a µs at its 1 ns step (B1) and the other whole-channel benches at 2.6 to 2.9 against the plan's 2, no simulator setting helps without moving the rings' phases, and the model's benches and the planted faults add about 3,400 s of runs (missed, recorded).
   * - R31
     - A crossing kept as a row would run every locked row at that corner.
     - medium
     - The crossings run from mk/crossings.toml outside CI, and the crossing rows from signoff/ustov_crossings.toml, which holds only gm_op and gm_transfer, in CI.
     - ``make crossings``: doc/crossings.md. CI run: gm_headroom met at every crossing, gm_hd3 missed at ff_1v62_85c (see R25).
   * - B1
     - span fed 1.15 µA and no ring-output wire; linearity stepped 10 ns under xtrtol 7.
     - medium
     - span: 1 µA, 3 fF; linearity: 1 ns, ngspice's own tolerance.
     - span_iref_a and span_iref_b rows, met; ``make step-check``, missed by 0.662 points.
