# Ustov

Ustov is one channel of a second-order true-VCO delta-sigma ADC for wearable ECG and biopotential front ends, on SKY130 at 1.8 V. A resistor-degenerated PMOS transconductor drives two seven-stage current-starved ring VCOs, whose phases are the first integrator. Loop logic on sky130_fd_sc_hd reads each ring's phase to a quarter cycle, integrates the difference against a digital pseudo-DCO, the second integrator, and an eight-cell NMOS current DAC feeds the DCO's output back into the VCO control nodes. The target is 68 dB SNDR in a 500 Hz band on 40 µW of analog power, with a 1 MHz sample clock, a 16 MHz master clock and a 1 µA reference from outside.

```
vinp ─┐   ┌────────┐ ctlp ┌───────┐ out, q ┌───────┐ ph_p, qd_p
      ├──►│ gm     ├──┬──►│ vco   ├───────►│ 2 buf ├──────────┐   ┌───────────────────────────────────┐
vinn ─┘   │ (R_deg)├─┐│   └───────┘        └───────┘          ├──►│ loop logic (d_cosim, sc_hd)       │
          └────────┘ ││ctln┌───────┐ out, q ┌───────┐ ph_n,qd_n│   │ Gray counts + quadrant ─► phase P │
                     └┼──►│ vco   ├───────►│ 2 buf ├──────────┘   │ ─► saturating error ─► pseudo-DCO │
                      │   └───────┘        └───────┘              │    (fraction kept, ORR 2) ─► diff ├──► code[3:0]
          ┌────────┐  │ sinks on ctlp/ctln                        │ sequence generator (clk_m)        │
iref ────►│ bias   ├─►│◄──────── dac (8 cells) ◄── sel[7:0] ──────┤ DWA pointer ─► sel[7:0]           │
sleep ───►│ mirror │  │                                           └───────────────────────────────────┘
          └────────┘     drawn: ustov_core = 2 vco + dac            clk_m 16 MHz, clk_s 1 MHz, rst_n, sleep
```

Every analog block is hand-written transistors on the kit, and the loop logic is SystemVerilog that runs through ngspice's d_cosim. The core of two VCOs and the DAC with its reference units (ustov_core) is drawn in Magic from the kit's device generators (layout/ustov_core.tcl, doc/layout.md), and every bench that holds it simulates its extracted netlist. The transconductor, the buffers and the bias stay schematic. The loop logic has a self-checking bench and a reset test in Icarus, around real-number rings and DAC (doc/logic_bench.md). The logic goes through the kit's stock OpenROAD flow by one script (flow/run.sh, doc/flow.md). The real-number model (model/ustov_model.sv, doc/model.md) runs the same loop logic around equations of the analog blocks, whose parameters come from block benches of each corner and mismatch sample, and carries the SNDR rows and the agreement row. The datasheet is doc/datasheet.md.

## Results

Figures from one CI run of this design: `.ci/run` on a clean clone with an empty HOME, started 2026-12-26 at 06:24 UTC, which ran `signoff run` whole on signoff/ustov.toml, signoff/ustov_core.toml and signoff/ustov_crossings.toml. It passed (exit 0) in 4,181 s. Every figure but those of the span and linearity benches is the same as in the CI runs of 2026-12-25 on the same circuits. "Extracted" means that the drawn core's extracted netlist was simulated with the other blocks on their schematics, as each run's cells.spice shows; "schematic" means that the bench holds no drawn block; "model" means the real-number model, whose parameters come from block benches of the same corner and sample with the core extracted in them. signoff's own table marks the channel's rows "schematic" because they name no cell, and only the core's own rows, which name ustov_core, "layout". tt is 1.8 V and 25 °C, ss is ss_1v62_0c (1.62 V, 0 °C, resistors and capacitors high) and ff is ff_1v98_85c (1.98 V, 85 °C, low). The datasheet (doc/datasheet.md) gives the same figures for a user of the channel, with its curves.

| Row | Figure | tt | ss | ff | Limit | Netlist | State |
|---|---|---|---|---|---|---|---|
| function_tt, function | step uniformity of the averaged code | 0.9852 | 0.9907 | 0.9437 | ≥ 0.5 | extracted | met |
| analog_power | analog power, vdda and the iref pin (µW) | 39.09 | — | — | ≤ 40, tt only | extracted | met |
| sleep_current | current in sleep, vdda and the iref pin (nA) | 3.23 | 3.36 | 3.62 | ≤ 200 | extracted | met |
| inl | end-point deviation at 10, 50, 90% FS, worst of five window positions (% FS) | 0.1187 | 0.1400 | 0.3023 | ≤ 0.5 | extracted | met |
| inl_mismatch | same, worst of 8 mismatch samples at tt (% FS) | 0.1986 (sample 3) | — | — | ≤ 0.5 | extracted | met |
| gain_error | gain error before trim (%) | −7.096 | −21.38 | 9.522 | not bound | extracted | recorded; at ff it moves by 0.662 with the step halved (`make step-check`, pending) |
| vco_span | open-loop VCO span over the input range (MHz) | 4.538 | 3.606 | 5.654 | ≥ 2 | extracted | met |
| input_noise | gm and DAC noise, 0.5 to 500 Hz, worst of codes 4, 6, 8 (µVrms) | 25.17 | 28.71 | 21.48 | ≤ 30 | schematic | met |
| sndr | SNDR at −6 dBFS in 500 Hz, noise below the first bin added from .noise (dB) | 71.32 | 69.90 | 72.76 | ≥ 68 | model | met |
| sndr_mismatch | the same, worst of 8 mismatch samples at tt (dB) | 71.23 (sample 2) | — | — | ≥ 68 | model | met |
| sndr_stretch | the same (dB) | 71.32 | 69.90 | 72.76 | ≥ 72, stretch | model | missed at tt and ss, gates nothing |
| model_agreement | largest difference of the averaged codes at 10, 50, 90% FS, model against transistors (% FS) | 0.3163 | — | — | ≤ 1, tt only | model and extracted | met |
| overload_recovery | samples to settle at +50% FS after ±150% FS | 201 | 33 | 183 | ≤ 100 | extracted | missed at tt and ff, pending |
| wake | sleep release to settled code at +50% FS (µs) | 55.53 | 55.53 | 188.53 | ≤ 100 | extracted | missed at ff, pending |
| logic_bench | failing cases of the self-checking logic bench (83 cases) | 0 | — | — | 0, one run | real-number rings and DAC | met |
| logic_reset | output bits unknown after the reset edge, Icarus | 0 | — | — | 0, one run | real-number rings and DAC | met |
| flow_route | routing violations of the loop logic | 0 | — | — | 0, one run | sky130hd, stock OpenROAD flow | met |
| flow_setup | worst setup slack, slow and fast Liberty, 5% derate (ns) | 25.51 | — | — | ≥ 0, one run | the same | met |
| flow_hold | worst hold slack, slow and fast Liberty, 5% derate (ns) | 0.0919 | — | — | ≥ 0, one run | the same | met |
| span_iref_a, span_iref_b (project) | current into each iref pin of the span bench (µA) | 0.9989 | 0.9968 | 1.0009 | 0.99 to 1.01 | extracted | met |
| overdrive_high (project) | averaged code at the end of +150% FS | 7.5 | 6.989 | 7.5 | ≥ 6 | extracted | met |
| overdrive_low (project) | averaged code at the end of −150% FS | 0.5331 | 0.989 | 0 | ≤ 2 | extracted | met |
| bias_start (project) | bias lines inside 5 mV after sleep release (µs) | 9.73 | 9.88 | 12.91 | ≤ 20 | schematic | met |
| gm_headroom (project) | smallest Vds beyond Vdsat in the gm and DAC stack, pins 0.1 to 0.7 V (V) | 0.0532 | 0.0638 | 0.0384 | ≥ 0 | schematic | met |
| gm_hd3 (project) | transconductor HD3 at −6 dBFS from a cubic fit (dBc) | −86.13 | −82.23 | −80.67 | ≤ −80 | schematic | met |
| vco_noise (project) | VCO control-path noise, input-referred (µVrms) | 23.46 | 27.02 | 18.80 | ≤ 35 | schematic | met |
| core_span | span of the drawn core alone (MHz) | 5.237 | 4.536 | 5.851 | ≥ 2 | extracted | met |
| core_span_loop_range (project) | the same, inside the loop's shown K range (MHz) | 5.237 | 4.536 | 5.851 | 3 to 7.5 | extracted | met |
| gm_headroom at the crossings (project, signoff/ustov_crossings.toml) | tt, ff_1v62_85c, ff_1v98_0c, ss_1v62_85c (V) | 0.0532 | — | 0.0021, 0.0463, 0.0573 | ≥ 0 | schematic | met |
| gm_hd3 at the crossings (project, signoff/ustov_crossings.toml) | tt, ff_1v62_85c, ff_1v98_0c, ss_1v62_85c (dBc) | −86.13 | — | −78.07, −83.34, −93.18 | ≤ −80 | schematic | missed at ff_1v62_85c, out of reach after three recorded attempts (doc/attempts/), pending |

The mismatch samples of sndr read 71.87, 71.23, 71.34, 72.50, 72.54, 71.45, 72.40 and 71.31 dB, and those of inl 0.1199, 0.1610, 0.1986, 0.1194, 0.1182, 0.0795, 0.1587 and 0.1192% FS. The logic, reset and flow benches are commands with no corner, so their rows hold at tt alone and each ran once.

The drawn core passes Magic's and the kit's KLayout DRC with no error and matches its schematic in LVS (153 devices and 20 ports match); it is 11,784 µm² with 1,010 fF of extracted wiring. The loop logic routes in 1,065 cells with taps, 9,639 µm² of cells in a core of 22,778 µm². The four planted faults were caught in the same run: the transconductor's drains uncrossed (tests/faults/gm_drains_uncrossed.patch) by the vco_span row (−5.63 MHz at ff), every guard ring strapped to its device's source in the core's layout script (tests/faults/core_layout_slip.patch) by LVS, a DWA pointer that never advances (tests/faults/dwa_pointer_stuck.patch) by the logic_bench row (9 failing cases), and the degeneration resistor at a tenth of its length (tests/faults/gm_degeneration_short.patch) by the sndr row (12.84 to 14.86 dB, the sixfold gain overloading the loop). The verdicts are SIGNOFF OPEN for signoff/ustov.toml and signoff/ustov_crossings.toml and SIGNOFF PASS for signoff/ustov_core.toml: everything that failed stands in signoff/pending.

What the figures say, and where the channel departs from the plan:

- SNDR is set by noise at every corner. The model's own record reads 71.9 to 74.7 dB, and the noise from 0.5 Hz up to the record's first counted bin (19.07 Hz), added from the .noise terms, takes about 2 dB off it. The worst corner, ss_1v62_0c, reads 69.90 dB against 68, close to the 69.5 dB that the plan's budget expects, and the 72 dB stretch is met only at ff (Real-number model notes, doc/model.md).
- The model agrees with the whole channel on transistors to 0.32% FS at tt. Before the model's ring transfer carried the channel's 3 fF of wire on each ring output, it read 2.72% FS (doc/failures/model_ring_output_load.md).
- The block benches that load the front end with the schematic VCOs and DAC (gm_op, gm_transfer, noise, vco_noise, bias_start) run the transconductor's tails about 10% below the whole channel, whose drawn core sets the bias through its own reference units (7.26 against 6.59 µA a tail at tt). The model therefore takes the transconductor from a copy of gm_transfer with the drawn core as its load (doc/failures/model_gm_bias_schematic_loads.md). The cause inside the bias was not traced, and the rows of those benches were not run again on the core.
- Under mismatch each block bench of an sndr run draws its own devices, so the transconductor, the cells and the rings of one sample are each a fair sample of their block, not the devices of one circuit.
- The quadrant readout took the window's quantization floor from 0.63% FS to 0.26% FS about nominal K in the loop model, and 0.32% FS about K −15.7%; the slow corner's K, −27.9%, lies in the band where the sweep's 1% steps read up to 0.36% FS. That is still over the plan's floor budget of 0.25% FS, and on transistors, in the recovery and wake benches, which run under xtrtol 7, the settled average swings about twice as far as in the model, for a reason not yet found (doc/loop_model.md, section Drawn ring in the model). The linearity bench, under ngspice's own truncation tolerance, reads 0.12 to 0.30% FS at the corners, and inl_mismatch holds in all eight samples, at most 0.1986% FS (sample 3). The static transfer over nine levels (`make transfer`, 13:12 UTC) reads an end-point deviation of 0.30 to 0.47% FS and misses its budget of 0.25% FS at every corner, because a level mean over a few overlapping windows carries the same floor (doc/transfer.md).
- overload_recovery misses at tt and ff, and wake at ff, on one cause: at +50% FS the mean code sits just off a simple fraction (5 1/7 at tt, 5 1/3 at ff), the code pattern drifts through it over about a hundred samples, and the 32-sample triangular average swings past the 0.5% band with or without an overdrive or a sleep (doc/failures/recovery_wander_fast.md, doc/failures/wake_wander_fast.md). Four attempts on that idle pattern are recorded there, the last a dither in the logic run on transistors, which widened the swing. A finer readout is the known way out, and its buffers would cost more power than the limit leaves.
- The corners' K on the drawn core runs from −27.9% (ss) to +13.1% (ff) of the design point, a spread wider than the −8% to +40% of the floor budget, because the transconductor's Gm spreads on top of the ring's own K. ss lies 20 points below that window, inside the −40% to +50% over which the loop model converts and recovers but where its floor reads up to 0.36% FS (doc/vco.md).
- The VCO's control diode and starving devices are the kit's native NMOS (nfet_05v0_nvt), not the 1.8 V lvt device of the plan, because no lvt control path met the control-path noise budget with a usable ctl pole (doc/failures/vco_lvt_control_noise.md). The specification asks for the first channel on the kit's 1.8 V devices, so this choice is stated here plainly: the native device is a 5 V device of the same kit, run at 1.8 V inside its ratings.
- The input pair's wells sit on vdda rather than on their sources, which the plan's block table asks for, because only the body effect closed the headroom chain at both ss and ff. The pair is w=256 l=16, which closes the headroom at the fast, hot, low-supply crossing. Its HD3 there (−78.07 dBc) stays over the project's −80 dBc after three attempts: the cubic comes from the low-pin input device near saturation, which no pair size, sink or device type of this kit moves far enough within the power limit (doc/failures/gm_cubic_hot_fast.md).
- Analog power keeps 0.91 µW of margin at tt. The transconductor runs 5.5 tail units a side for its cubic term, and the bias mirror's PMOS branch was cut to two DAC units to make room (doc/failures/power_extracted_core.md).
- The flow times the ring clocks at 25 MHz and declares ph_p, ph_n and clk_m asynchronous groups, so no flow check covers the skew between a ring's tap and its counts at the synchronizers; measured by hand it is at most 1.4 ns at the slow corner (doc/flow.md).

## Set-up and the two commands

The project needs the `signoff` command, the project's sign-off, which comes with the machine (ngspice 45 with its ivlng d_cosim library, Icarus Verilog, Magic, Netgen, KLayout, Yosys, OpenROAD with the stock flow under `$FLOW_HOME`, and sky130A under `$PDK_ROOT` come the same way). Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed is on the pending list, signoff/pending, which holds each unmet row and what is not built yet.

On a fresh machine these two commands do all the set-up and the work:

```
make demo     # installs what is missing, builds the logic and the core, runs the whole channel at typical
make test     # the tests, then signoff run on every configuration in signoff/, whole
```

`make demo` runs the linearity bench at tt without its mismatch samples and prints the averaged code at 10, 50 and 90% FS (`code_10pct`, `code_50pct`, `code_90pct`) with the end-point deviation. `make test` installs what is missing (`scripts/install-deps.sh`, which installs Debian packages), runs the Python tests of the measurement code (tests/), the logic bench and reset test in Icarus (tests/rtl), the tests of the loop model (model/), draws the core, and then runs the sign-off of every configuration (the channel, the drawn core and the crossings). .ci/run calls `make test`.

Other targets, each recorded rather than run in CI:

| Target | What it does | Record |
|---|---|---|
| `make layout` | draws build/layout/ustov_core.mag and .gds | doc/layout.md |
| `make loop-sweep` | the loop model over K, start phases and ctl poles | doc/loop_model.md |
| `make transfer` | the whole channel at nine DC levels over ±90% FS at three corners | doc/transfer.md |
| `make crossings` | the shortest block benches at the crossings of the specification's ranges | doc/crossings.md |
| `make synth-rtl` | maps the logic onto sky130_fd_sc_hd with Yosys | doc/loop_model.md |
| `make speed` | times the convert bench at tt | below |
| `make sndr` | the sndr bench at tt: block benches, then the model over 2^17 samples | Real-number model notes |
| `make agreement` | the agreement bench at tt: the whole channel and the model at 10, 50 and 90% FS | Real-number model notes |
| `make step-check` | the linearity bench at ff_1v98_85c as it stands and with its largest step halved; fails when the gain errors differ by more than half a point | doc/block_benches.md, section Time step of the linearity bench |
| `make flow` | the flow bench's script, flow/run.sh, outside signoff with build/flow as its run folder | doc/flow.md |
| `make curves` | draws the datasheet's curves from a sign-off run (CURVES_RUN) and from `make transfer`; installs python3-matplotlib if it is missing | doc/datasheet.md |

## Layout of the project

| Folder | What is in it |
|---|---|
| blocks/ | ustov_gm, ustov_dac, ustov_vco, ustov_buf and ustov_bias, one SPICE subcircuit a file, ustov_core and ustov_channel |
| layout/ | the Magic Tcl script that draws ustov_core, and the script that renders its picture |
| rtl/ | the loop logic, one module a file, and its cosimulation top |
| flow/ | the loop logic's flow script, its configuration and constraints for the stock OpenROAD flow, and the reader of its figures |
| benches/ | ngspice decks, the whole-channel fixture, post-processing (post.py), measurement code (measure.py, transfer.py, spectrum.py) and the model's commands (sndr.py, agreement.py, with model_params.py and blockrun.py); corners/ holds corner files for hand runs |
| model/ | the loop model (the RTL around a real-number VCO pair and DAC) with its sweep, and the channel model with its testbench |
| mk/ | make fragments and the configurations of the record runs |
| scripts/ | the dependency installer, the script that compiles and runs the logic benches, and the datasheet's curves |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | tests of the measurement code and of the logic benches, the logic bench and reset test, test cases and the planted faults |
| doc/ | design notes, the design review table and a note for each design failure (doc/failures/) |

## Speed and CI time

The CI run above took 4,181 s of wall time on 8 cores, tests and the three sign-offs together, which misses the specification's aim of 30 minutes and also takes more than an hour. Each bench's circuit time and wall time are in doc/block_benches.md, section CI time. The linearity bench alone, at a 1 ns step under ngspice's own truncation tolerance, takes 1,276 to 1,419 s a run, 6.2 to 6.9 CPU s a microsecond, and runs eleven times, 14,893 s in all, about half of the runs' time. The other whole-channel benches run at 2.6 to 2.9 CPU s a microsecond of circuit time against the plan's budget of 2, the records are already cut to what their figures use, and no ngspice setting tried makes the run faster without moving the rings' phases (doc/block_benches.md, section Simulator settings). The model's sndr command takes 193 to 241 s a run and runs eleven times, the agreement command 273 s, and the planted faults another 465 s after the rows. signoff starts the runs in the order of the specification's rows, so recovery and wake, the longest runs, start last and end the run.
