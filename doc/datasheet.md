# Ustov ADC channel datasheet

Ustov is one channel of a second-order true-VCO delta-sigma ADC for wearable ECG and biopotential front ends, on SKY130 at 1.8 V. It converts a ±0.4 V differential input in a 500 Hz band into a code from 0 to 8 at 1 MHz, which a decimation filter outside the channel turns into samples. The analog blocks are a resistor-degenerated PMOS transconductor, two seven-stage current-starved ring VCOs, an eight-cell NMOS current DAC, four output buffers and a bias mirror. The loop logic is synthesisable SystemVerilog on sky130_fd_sc_hd. It reads each ring's phase to a quarter cycle, integrates the difference against a digital pseudo-DCO and drives the DAC through a data-weighted-averaging pointer.

The rings' phases are the first integrator and the pseudo-DCO's phase is the second. The readout's quantization error is shaped to first order and the DCO's remainder to second order, and at an oversampling ratio of 1000 both lie far below the analog noise in the band. No opamp sits in the signal path.

## Key figures

| Parameter | Value | Condition |
|---|---|---|
| supply | 1.8 V (1.62 to 1.98 V) | vdda to vssa |
| temperature | 0 to 85 °C | |
| input | ±0.4 V differential full scale (FS) about 0.4 V common mode | vinp − vinn |
| signal band | 0.5 to 500 Hz | |
| sample rate | 1 MHz (clk_s), master clock 16 MHz (clk_m) | |
| output | code 0 to 8 each sample, with valid | |
| SNDR at −6 dBFS | 69.90 dB at the worst corner (ss_1v62_0c), 71.32 dB at tt | model, 2^17 samples |
| analog power | 39.09 µW | tt, mid-scale, vdda and the iref pin |
| sleep current | 3.62 nA at most | ff_1v98_85c, vdda and the iref pin |
| input-referred noise, gm and DAC | 28.71 µVrms at most | 0.5 to 500 Hz, from .noise |
| drawn core (two VCOs and DAC) | 11,784 µm² (65.90 µm by 178.96 µm) | |
| loop logic | 1,065 cells with taps, 9,639 µm² of cells | sky130_fd_sc_hd, routed |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | analog in | differential input, 0.4 V common mode |
| iref | analog in | 1 µA reference current, sunk into the pin from the chip's analog supply |
| clk_m | digital in | 16 MHz master clock of the pseudo-DCO and the synchronizers |
| clk_s | digital in | 1 MHz sample clock, sampled in clk_m, only its rising edge is used |
| rst_n | digital in | low resets the loop logic; apply it as an edge after power-up |
| sleep | digital in | high turns off every bias branch, opens the iref path and stops both rings |
| code0 to code3 | digital out | output code y(n), 0 to 8, changing once a sample |
| valid | digital out | high when both rings have run for 16 samples since reset or a stall |
| vdda, vssa | supply | 1.8 V analog supply and its ground |

The loop logic's own top (ustov_cosim) also has the DAC selects sel0 to sel7, which stay inside the channel. Every digital input expects a full-swing edge of about 1 ns from a sky130_fd_sc_hd driver. The benches drive the input pins through 10 kΩ and the clocks through 1 kΩ.

## Operation

After power-up, hold rst_n high, then take it low for at least 1 µs and release it. Reset leaves the DAC with four cells on each side, code 4 and valid low, so every start is the same. valid rises 16 samples after the release once both rings are running. The averaged code then follows

code = 4 + (span / 2) · (vinp − vinn) / 0.4 V

where span is the code range over ±FS, about 4.65 codes at tt (the design point's 5 codes less the gain error below). A ring that stops for a whole sample drops valid and restarts the count, so a stalled VCO never gives a valid mid-scale code. An overdrive holds the code at its end: after ±150% FS the averaged code stays at or above 6.99 and at or below 0.99 at every corner.

With sleep high every analog branch is off and the iref path is open, and the channel draws 3.2 to 3.6 nA. Releasing sleep restarts the bias with a short boost, and the bias lines settle within 13 µs at every corner. The rings restart from a pulled-down node, so each wake starts from the same phase.

## Reference current

iref comes from outside the channel, like the clocks, so its noise belongs to the chip's reference. At DAC code 8 the DAC's 2 µA follows iref, and a relative iref noise δ reads as 0.34 V·δ at the input at tt and 0.37 V·δ at ss_1v62_0c. For its share to stay under 10 µVrms at every corner, iref must carry at most 27 pA rms from 0.5 to 500 Hz on its 1 µA (Front end, section Noise). A plain PMOS mirror of w=4 l=4, as the benches use, carries about 147 pA rms and would add about 49 µVrms at tt, so the chip's reference must be filtered or built of long devices.

## Performance

Every transistor figure comes from the CI run started 2026-12-26 at 06:24 UTC (`.ci/run` on a clean clone with an empty HOME, signoff run whole on every configuration), and every model figure from the sndr and agreement benches of the same run. "Extracted" means that the drawn core (two VCOs and the DAC) was simulated from its extracted netlist with the other blocks on their schematics. "Schematic" means that the bench holds no drawn block. "Model" means the real-number model with its parameters from block benches of the same corner and sample, the core extracted in them. tt is 1.8 V and 25 °C, ss is ss_1v62_0c (1.62 V, 0 °C, resistors and capacitors high) and ff is ff_1v98_85c (1.98 V, 85 °C, low).

| Row | Figure | tt | ss | ff | Limit | From |
|---|---|---|---|---|---|---|
| function | step uniformity of the averaged code, five levels from −90% to +90% FS | 0.9852 | 0.9907 | 0.9437 | ≥ 0.5 | extracted |
| analog_power | analog power at mid-scale, vdda and the iref pin (µW) | 39.09 | — | — | ≤ 40, tt | extracted |
| sleep_current | current in sleep, vdda and the iref pin (nA) | 3.23 | 3.36 | 3.62 | ≤ 200 | extracted |
| inl | end-point deviation of the averaged code at 10, 50 and 90% FS (% FS) | 0.1187 | 0.1400 | 0.3023 | ≤ 0.5 | extracted |
| inl_mismatch | the same, worst of 8 mismatch samples at tt (% FS) | 0.1986 | — | — | ≤ 0.5 | extracted |
| gain_error | gain error before trim (%) | −7.096 | −21.38 | +9.522 | not bound | extracted |
| vco_span | VCO frequency span over the input range (MHz) | 4.538 | 3.606 | 5.654 | ≥ 2 | extracted |
| core_span | the drawn core's span, control currents of ±FS (MHz) | 5.237 | 4.536 | 5.851 | ≥ 2 | extracted |
| input_noise | transconductor and DAC noise, 0.5 to 500 Hz, input-referred (µVrms) | 25.17 | 28.71 | 21.48 | ≤ 30 | schematic, .noise |
| vco_noise | VCO control-path noise, 0.5 to 500 Hz, input-referred (µVrms) | 23.46 | 27.02 | 18.80 | ≤ 35 | schematic, .noise |
| sndr | SNDR at −6 dBFS in 500 Hz (dB) | 71.32 | 69.90 | 72.76 | ≥ 68 | model |
| sndr_mismatch | the same, worst of 8 mismatch samples at tt (dB) | 71.23 | — | — | ≥ 68 | model |
| sndr_stretch | the same (dB) | 71.32 | 69.90 | 72.76 | ≥ 72, stretch | model |
| model_agreement | model against transistors, averaged code at 10, 50 and 90% FS (% FS) | 0.3163 | — | — | ≤ 1, tt | model and extracted |
| overload_recovery | samples to settle at +50% FS after ±150% FS | 201 | 33 | 183 | ≤ 100 | extracted |
| wake | sleep release to a settled averaged code at +50% FS (µs) | 55.53 | 55.53 | 188.53 | ≤ 100 | extracted |
| overdrive_high, overdrive_low | averaged code at the end of +150% and −150% FS | 7.5, 0.533 | 6.989, 0.989 | 7.5, 0 | ≥ 6, ≤ 2 | extracted |
| bias_start | bias lines within 5 mV after sleep release (µs) | 9.73 | 9.88 | 12.91 | ≤ 20 | schematic |
| gm_headroom | smallest Vds beyond Vdsat in the gm and DAC stack, pins 0.1 to 0.7 V (V) | 0.0532 | 0.0638 | 0.0384 | ≥ 0 | schematic |
| gm_hd3 | transconductor HD3 at −6 dBFS from a cubic fit (dBc) | −86.13 | −82.23 | −80.67 | ≤ −80 | schematic |
| logic_bench, logic_reset | failing cases of the logic bench, unknown outputs after reset | 0, 0 | — | — | 0, 0 | Icarus |
| flow_route, flow_setup, flow_hold | route violations, worst setup and hold slack over slow and fast Liberty with a 5% derate (ns) | 0, 25.51, 0.092 | — | — | 0, ≥ 0, ≥ 0 | OpenROAD, sky130hd |

The rows overdrive_high and overdrive_low, bias_start, gm_headroom and gm_hd3 are the project's own, beside the specification's. The block benches behind input_noise, vco_noise, bias_start, gm_headroom and gm_hd3 load the transconductor with the schematic VCOs and DAC, which set its tails about 10% below those of the whole channel with its drawn core (6.59 against 7.26 µA at tt, design failure note "The model's transconductor took its bias from schematic loads"). Those figures were not taken again with the core, and the model takes the transconductor from a bench with the drawn core as its load. At the crossings of the specification's ranges (signoff/ustov_crossings.toml, same CI run) gm_headroom reads 0.0021, 0.0463 and 0.0573 V and gm_hd3 −78.07, −83.34 and −93.18 dBc at ff_1v62_85c, ff_1v98_0c and ss_1v62_85c.

Gain error before trim is the measured span over ±FS against the design point's 5 codes: −7.10% at tt, −21.38% at ss_1v62_0c and +9.52% at ff_1v98_85c, so a trim must cover about −22% to +10% over the three corners. At ff_1v98_85c the linearity bench reads +8.86% with its largest step halved, so that figure is known to about two thirds of a point (Benches, section Time step of the linearity bench). It follows the transconductor's Gm and the rings' gain, and it is not bound. A chip that needs an absolute gain trims it in the decimator.

## Unmet rows

Three rows are not met. They stand in signoff/pending with their best figures and recorded attempts, and this channel is not signed off while they do.

| Row | Figure | Limit | Cause |
|---|---|---|---|
| overload_recovery | 201 samples at tt, 183 at ff_1v98_85c | ≤ 100 | at +50% FS the mean code sits just off a simple fraction, and the 32-sample triangular average of the settled code swings past the 0.5% band with or without an overdrive (design failure note "Recovery never settles at the fast corner on the drawn core") |
| wake | 188.53 µs at ff_1v98_85c | ≤ 100 | the same idle pattern of the settled code |
| gm_hd3 at the ff_1v62_85c crossing | −78.07 dBc | ≤ −80 | the low-pin input device runs close to saturation at −90% FS, where the well on vdda lifts its threshold least; out of reach in the transconductor after three recorded attempts |

The channel converts at those points. The long-run mean code is right, and the two timing rows miss because the averaged code keeps moving by about ±0.04 codes after it has settled, not because the loop is slow (its recovery in the model is at most 36 samples).

## Curves

The first three curves are drawn by `make curves` (scripts/curves.py) from the run folders named below, and the layout picture by `make layout-picture` (Drawn core notes).

![Output spectrum of the model at tt](spectrum.png)

The model's output spectrum at tt for a −6 dBFS tone at 99.18 Hz, 2^17 samples with a Hann window, from the sndr bench of the CI run of 2026-12-25 at 13:57 UTC (its run folder build/signoff/ustov/spec/sndr/tt). The floor in the band is the noise of the transconductor, the DAC and the VCO control path from .noise, with its 1/f rise below about 50 Hz. Above a few kilohertz the shaped quantization noise of the readout and the DCO takes over and rises towards fs/2.

![Static transfer and its end-point deviation](transfer.png)

The whole channel on transistors, extracted core, at nine DC levels over ±90% FS at the three corners (`make transfer` of 13:12 UTC, Static transfer notes). The averaged code is the mean of five overlapping 32-sample triangular windows a level, so the deviation shows the window's quantization floor of 0.25 to 0.32% FS as much as any bend of the transfer.

![Input-referred noise density](noise.png)

The input-referred noise density of the transconductor and DAC (worst of DAC codes 4, 6 and 8) and of the VCO control path at the three corners, as the model takes it from .noise in the sndr runs of the same CI run (model_params.txt of each corner's run folder): a 1/f term and a white term fitted to each group's integral from 0.5 to 500 Hz and its density near 10 kHz. ngspice has no periodic noise analysis, so these are estimates from .noise at a static operating point.

![Layout of the drawn core](layout.png)

The drawn core: the eight DAC cells, the four reference units and dummies in a common-centroid array between the two rings, each ring mirrored about the array's axis (Drawn core notes).

## Eight channels on one sequence generator

The sequence generator (ustov_seqgen) holds no per-channel state. It is a 4-bit counter on clk_m that decodes the four non-overlapping eigen rates fm/2, fm/4, fm/8 and fm/16, and every channel's pseudo-DCO gates them with its own word. An eight-channel array instantiates one ustov_seqgen and eight ustov_loop cells that share its rate bus and clk_m. A channel reset or sleep does not touch the generator: each channel's word is applied over a whole sample, which spans the generator's full 16-cycle period, so a channel may start at any count. The logic bench runs two channels at +50% and −30% FS on one generator, resets one of them alone and checks that the other keeps converting with valid high (Logic benches). The generator's reset release is not synchronized, and the flow's constraints cut it, because a late release only shifts its count.

## Changes from the 45 nm original

Ustov carries the architecture of "A Second Order True VCO ADC Applying a Digital Pseudo DCO Apt for Sensor Arrays" (sections II.A to II.E) from 45 nm CMOS at 1.0 V into SKY130 at 1.8 V, for a 500 Hz biopotential band instead of a general 4-bit output. The loop, the pseudo-DCO with its four eigen rates, the over-running ratio and the shared sequence generator are kept. These parts changed:

| Original | Ustov | Reason |
|---|---|---|
| ring VCO tuned directly by the input voltage | resistor-degenerated PMOS transconductor (res_high_po) into the ring's control node, pseudo-differential | the transconductor takes the place of an opamp integrator at a few microamps, and its degeneration gives the linear voltage-to-current gain that the ring's current-controlled frequency follows |
| MCML biasing of the VCO | a plain cascode mirror from the chip's 1 µA reference | a mirror sets the ring's current with no extra branch a stage, inside a 40 µW budget |
| pull-up sleepy cells and several sleep transistors | one pfet_01v8 header a ring, one ring node pulled down, every bias branch and the iref path opened | 3.2 to 3.6 nA in sleep, and every wake starts from the same ring state |
| counter of whole VCO cycles | Gray counters of both edges of the ring output and a quadrature tap (ring node n4), read to a quarter cycle | a whole-cycle readout leaves the averaged code a quantization floor of about 0.6% FS, above the linearity limit |
| modulo subtractor | error register that saturates at its ends and never wraps | a wrapped error read −FS at high loop gain as +FS |
| whole-count DCO word | the quarter-count fraction carried through the pseudo-DCO's accumulator | the finer readout helps only if its fraction reaches the DCO |
| feedback not described at transistor level | eight cascoded NMOS unit sinks with a data-weighted-averaging pointer | DWA moves the unit mismatch out of the band |

## Views and how they were checked

| View | File | Checked by |
|---|---|---|
| analog blocks | blocks/*.spice | the benches under benches/, at three corners and 8 mismatch samples |
| drawn core | layout/ustov_core.tcl (Magic), built into build/layout | DRC (Magic and KLayout), LVS (Netgen), core_span on the extracted netlist |
| loop logic | rtl/*.sv | the logic bench and reset test in Icarus, the whole channel through d_cosim |
| logic layout | flow/run.sh through the stock OpenROAD flow | route violations, setup and hold slack at slow and fast corners with a 5% derate |
| real-number model | model/ustov_model.sv | the agreement bench against the whole channel on transistors |
