# Real-number model

The channel model (model/ustov_model.sv) runs the loop logic of rtl/, unchanged, around real-number models of the transconductor, the DAC cells, the two rings and the noise at the control nodes. It is written for chip-level simulation in Icarus, and the project uses it for the records that the transistor benches cannot afford: the SNDR row over 2^17 samples and its mismatch samples. Every parameter comes from block benches that run in the same bench run, at the same corner and mismatch sample, on the same netlists (the drawn core extracted). No parameter is typed in.

## Ports

| Port | Type | Meaning |
|---|---|---|
| vinp, vinn | real | input pins in volts, about the 0.4 V common mode |
| clk_m, clk_s, rst_n, sleep | logic | as on the channel |
| sel[7:0], code[3:0], valid | logic | as on the channel |

The parameter file is named by the plusarg `+ustov_params=FILE` and the noise seed by `+ustov_seed=N`. The model stops with an error when the file is missing or lacks any of its 37 parameters. model/ustov_model_tb.sv drives it with the benches' clocks and reset (rst_n high for 20 ns, then low until 1 µs) and writes the code and valid at every falling edge of clk_s.

## Equations

Currents are in µA, frequencies in MHz, and u = v_diff / 0.4 V is positive when vinp is above vinn.

| Block | Equation | Parameters |
|---|---|---|
| Transconductor | i_diff = c0 + c1 u + c2 u² + c3 u³, limited to ±(tail_p + tail_n) | gm_c0_ua to gm_c3_ua, gm_tail_p_ua, gm_tail_n_ua |
| | i_cm = m0 + m1 u + m2 u² + m3 u³ | gm_cm0_ua to gm_cm3_ua |
| | i_gm,p = i_cm + i_diff / 2, i_gm,n = i_cm − i_diff / 2 (net of the fixed sinks, before the DAC) | |
| DAC | i_dac,p = Σ i_k over cells with sel_k high, i_dac,n over the others, 62.5 ns after sel changes | dac_unit_ua_0 to dac_unit_ua_7 |
| Ring control current | i_p = i_gm,p − i_dac,p + n_p, and the same for n | |
| Ring frequency | f = f0 + k1 x + k2 x² + k3 x³, x = i − i_center, each ring its own | ring_p_center_ua, ring_p_f0_mhz, ring_p_k1_mhz_per_ua, ring_p_k2_mhz_per_ua2, ring_p_k3_mhz_per_ua3 and the same for n |
| ctl pole | the frequency follows its target through a first-order pole | ctl_pole_mhz |
| Ring timing | ph duty cycle, rise of qd after ph in cycles, qd duty cycle | ring_p_duty, ring_p_tap_lag, ring_p_tap_duty and the same for n |
| Noise | n_p and n_n are independent, one value a sample, one-sided density A_n / f + B_n (A²/Hz) | noise_node_flicker_a2, noise_node_white_a2_per_hz |

The ring itself is model/ustov_vco_model.sv, the phase integrator of the loop model, with its tuning inputs set to pass the frequency through (CENTER 0, gain 1, drive f). The DAC is written into the channel model because each cell carries its own current. model/ustov_dac_model.sv stays the loop sweep's ideal DAC.

The white part is a Gaussian value held for one sample, whose one-sided density is 2σ² / fs. The 1/f part is a sum of 13 first-order low-pass sections, two a decade from 0.05 Hz to 50 kHz, each with variance A_n ln(√10). Sections spaced by a ratio r with that variance sum to A_n / f within a fraction of a decibel between about 0.2 Hz and 10 kHz. Each section starts from its stationary spread, so the noise needs no settling.

Noise is added as current at the control nodes, where the signal current enters, because that is where the transconductor, the DAC and the VCO control path put it on the chip. The loop does not shape it, so its input-referred level is i_n / Gm with Gm = c1 / 0.4 V.

## Where each parameter comes from

benches/sndr.py and benches/agreement.py run these decks through ngspice, at most three at once, each in its own folder of the bench's run folder with signoff's header and netlist. benches/model_params.py turns their figures and records into the parameter file, model_params.txt in the run folder, whose first line says that it is generated.

| Parameters | Deck | How |
|---|---|---|
| gm_c*, gm_cm*, gm_tail_* | benches/gm_core_transfer.sp (the drawn core as load and bias, DAC at mid code) | each side's pair drain less its fixed sink, over ±90% FS in 73 points; cubic least-squares fits of the difference and the mean (benches/transfer.py); tails at mid-scale |
| dac_unit_ua_* | benches/dac_units.sp (extracted core, both control nodes held at the ctl_v that vco_noise prints) | each cell moved onto ctlp alone, read from both held nodes |
| ring_* | benches/vco_transfer.sp (extracted core, bias, four buffers, the logic's flip-flop loads and the channel's wire estimates on the ring outputs) | five control currents from 2.93 to 6.68 µA from PMOS mirrors, one every 2.4 µs; each ring's frequency from a line through its edge times in the last 2.15 µs of each level, its net current as the metered feed less its four DAC cells; cubic fit about the middle level, k2 and k3 shared by the pair; duty and tap timing at the middle level |
| ctl_pole_mhz | benches/vco_noise.sp | printed as ctl_pole_mhz |
| noise_* | benches/noise.sp and benches/vco_noise.sp | see below |

gm_core_transfer is gm_transfer with the drawn core in place of the schematic DAC and VCOs, because the core's reference units set the bias about 10% higher than the schematic's (failure note "The model's transconductor took its bias from schematic loads"). gm_transfer and its gm_hd3 row are unchanged.

The noise decks integrate .noise from 0.5 to 500 Hz and now also print the group's mean density from 9 to 11 kHz (`front_end_density_nv_10khz_codeN`, `vco_noise_diode_density_nv_10khz`). For each group, the in-band power P and the 10 kHz density S give the flicker and white terms of A / f + B exactly:

A = (P − 499.5 S) / (ln 1000 − 499.5 c), B = S − c A, with c = ln(11/9) / 2000 Hz

The transconductor and DAC take the worst of codes 4, 6 and 8, as the input_noise row does. The VCO control path takes vco_noise_uvrms (diode and NMOS starving devices) with the diode's shape, because the deck gives each starving device a diode unit's noise. The two groups add, and each node takes half of the differential current noise.

Note that the rows' own caveat holds here: ngspice has no periodic noise analysis, so the noise is an estimate from .noise at a static point.

## The sndr bench

The bench is a command, `/usr/bin/python3 benches/sndr.py`, that signoff runs once for each corner and mismatch sample. After the block decks it compiles the model into the run folder and runs a coherent tone at −6 dBFS (0.5 FS, 0.2 V peak differential) at bin 13 of 2^17 samples (99.18 Hz), with fs = 1 MHz. The record starts 64 samples after valid rises and holds 2^17 samples.

benches/spectrum.py measures it with a Hann window. The tone takes bins 11 to 15, bins 0 to 2 are left out for the mean, and everything else from bin 3 to 500 Hz is noise and distortion. The noise under the tone is counted at the level of the bins beside it. The noise below the first counted bin, from 0.5 Hz to 19.07 Hz, is added from the .noise terms A / f + B and scaled by the tone's own gain in codes a volt. The bench says so in a line of its own. It prints `sndr_db` with the record's own figure (`sndr_record_db`) and the added noise (`noise_below_first_bin_uvrms`). It exits non-zero when a deck, a parse, the compiler or the model fails.

You can run it at typical with `make sndr`, or at any corner with `signoff sim signoff/ustov.toml sndr --corner CORNER --samples 0 --out build/sndr_CORNER`.

## The agreement bench

`/usr/bin/python3 benches/agreement.py` runs the same block decks and the whole channel on transistors at 10, 50 and 90% FS (benches/agreement.sp, the linearity bench's fixture and reset, one level a deck, three ngspice runs at once, 69 µs each), then the model at the same three levels from the same reset. Each level's figure is the mean of the 32-sample triangular average at five window positions, 4 samples apart, from four samples after valid rises, as the linearity bench takes its level means. `model_error_pct_fs` is the largest difference of the model's level from the transistors' in % of the transistors' span between −0.4 V and +0.4 V. Every transistor record must start with four DAC cells on each side. Run it with `make agreement`.

## Results

Each figure below comes from one `signoff sim signoff/ustov.toml BENCH --corner CORNER --samples 0 --out build/sim_NAME` run on this code, outside CI, on a machine shared with a CI run, with the drawn core extracted and the transconductor, buffers and bias on their schematics. HD2 and HD3 were read from the same record with a Hann-windowed FFT. CPU seconds add up ngspice, the compiler and Icarus for one run.

| Run folder | Corner | sndr_db | sndr_record_db | Noise in band (model) | HD2, HD3 (dBc) | CPU s |
|---|---|---|---|---|---|---|
| build/sim_sndr | tt | 71.32 | 73.46 | 34.4 µVrms | −85.7, −82.4 | 248 |
| build/sim_sndr_ss | ss_1v62_0c | 69.90 | 71.93 | 39.4 µVrms | −84.9, −78.7 | 238 |
| build/sim_sndr_ff | ff_1v98_85c | 72.76 | 74.74 | 28.5 µVrms | −87.7, −82.5 | 248 |

Under mismatch, `signoff sim signoff/ustov.toml sndr --corner tt --samples 2 -j 1 --out build/sim_sndr_mm` read 71.87 dB in sample 1 and 71.23 dB in sample 2, and 71.32 dB again in its typical run, the same figure as build/sim_sndr.

The CI run started 2026-12-25 at 13:57 UTC (`.ci/run` on a clean clone) gave the same figures at the three corners (71.317, 69.899 and 72.763 dB) and in samples 1 and 2, and read 71.344, 72.504, 72.536, 71.449, 72.402 and 71.313 dB in samples 3 to 8, so sndr_mismatch holds in all eight with its worst at 71.229 dB (sample 2). Its agreement bench read model_error_pct_fs = 0.3163, as below. Each sndr run took 228 to 281 s of wall time there, with eight runs at a time on 8 cores. In sample 1 the rings' free-running frequencies differ by 1.9% and the record's HD2 rises to −82 dBc.

The worst corner, ss_1v62_0c, reads 69.90 dB against the specification's 68 dB, close to the 69.5 dB that the plan's budget expects. The 72 dB stretch is missed at tt and ss and met at ff. Noise sets the figure at every corner: the record alone reads 71.9 to 74.7 dB, and the noise from 0.5 to 19 Hz, which the .noise terms add, takes about 2 dB off. The largest distortion term is HD3 at ss (−78.7 dBc), where the transconductor's own cubic gives about −82 dBc (its gm_hd3 row) and the rings' shared k3 the rest. Note that k3 carries the transient's error (Limits of the model): at ff the two rings' own fits read −0.0016 and +0.018 MHz/µA³.

The Icarus run of 131,161 µs takes about 190 of the 250 CPU seconds, and the block decks about 60 (vco_transfer about 25).

`signoff sim signoff/ustov.toml agreement --corner tt --samples 0 --out build/sim_agreement3` reads model_error_pct_fs = 0.32% FS against the 1% limit, so the row is met. It took 636 CPU s, 231 s of wall time with the three transistor runs at once.

| Level | Transistors | Model | Difference (% FS) |
|---|---|---|---|
| 10% FS | 2.1375 | 2.1243 | −0.28 |
| 50% FS | 3.9904 | 3.9949 | +0.09 |
| 90% FS | 5.8574 | 5.8721 | +0.32 |
| span over ±FS (codes) | 4.6498 | 4.6847 | |

Before the VCO transfer deck carried the channel's ring output loads, the model's span was 4.94 codes and the figure 2.72% FS (failure note "The model's rings ran without the channel's output wire loads").

## Planted fault

tests/faults/gm_degeneration_short.patch draws the six degeneration segments at a tenth of their length (l = 9.8 instead of 98). gm_core_transfer's cubic term carries the transconductor's distortion into the model, and the [[fault]] entry expects the sndr row to fail.

On a patched copy, `signoff sim signoff/ustov.toml sndr --corner tt --samples 0 --out build/sim_sndr_fault` read 13.38 dB, so the row fails. With a tenth of the degeneration, gm_core_transfer gives c1 = 14.3 µA and c3 = −3.36 µA (c3/c1 = −0.235), against 2.38 µA and −0.0016 µA. The gain is six times the design's, so the −6 dBFS tone overloads the loop and the code sits at 0 or at 7 and 8 for most of the record. The figure therefore fails by overload rather than by the −45 dBc of HD3 that a cubic alone would give.

## Limits of the model

- Each deck draws its own mismatch, so under mismatch the transconductor, the cells and the rings are each a fair sample of their own block, not the same devices in one circuit.
- The rings' frequencies come from a transient whose period moves by about 3% from one cycle to the next with the simulator's step, so a level's frequency is good to a few tenths of a percent. That leaves one ring's k2 and k3 uncertain by about a quarter, and a difference between the two rings' k2 of that size read as HD2 near −63 dBc at ff_1v98_85c in an earlier run. The pair therefore shares the mean of the two fits' k2 and k3 (each ring's own fit is kept in the parameter file as ring_p_own_k2_mhz_per_ua2 and so on), and the model carries no HD2 from a curvature mismatch, under mismatch either.
- The transconductor's output conductance is taken at the control voltage of the mid code, and the DAC cells at the typical control voltage of the corner.
- The ring model has no phase noise of its own beyond the control-path noise, and its buffers have no delay.
