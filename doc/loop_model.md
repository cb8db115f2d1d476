# Loop logic and loop model

The loop logic reads each VCO's phase to a quarter cycle, integrates the difference against the pseudo-DCO in a saturating error register, and carries the quarter-cycle fraction through the DCO, so the window's quantization floor comes from the integer output code and no longer from a one-cycle readout. The loop model runs this logic, unchanged, in Icarus around a real-number VCO pair and feedback DAC. Because one sample takes a few milliseconds to run, the model covers what the transistor benches cannot afford: the loop gain range in fine steps, many start phases, every window position and both ctl poles.

## Loop logic

The cosimulation top `ustov_cosim` holds the sequence generator, which has no per-channel state, and one channel `ustov_loop`. Every module is synthesisable SystemVerilog, one module a file under rtl/.

| Port | Width | Meaning |
|---|---|---|
| in_vec[0] | 1 | ph_p, buffered ring output of VCO_p (node n7) |
| in_vec[1] | 1 | qd_p, buffered quadrature tap of VCO_p (node n4, 4/14 cycle behind the output) |
| in_vec[2] | 1 | ph_n |
| in_vec[3] | 1 | qd_n |
| in_vec[4] | 1 | clk_m, 16 MHz |
| in_vec[5] | 1 | clk_s, 1 MHz, sampled in clk_m |
| in_vec[6] | 1 | rst_n, asynchronous assertion |
| in_vec[7] | 1 | sleep, high holds the loop in reset |
| out_vec[7:0] | 8 | sel, DAC cells on ctlp (the others sink from ctln) |
| out_vec[11:8] | 4 | code, 0 to 8 about 4 |
| out_vec[12] | 1 | valid |

Reset holds code 4 and sel = 8'h0f, so exactly four cells sit on each side, and valid low. The ngspice shim sets every input at time 0 before any always block waits, so the reset must arrive as an edge after the start, as the benches apply it.

### Quadrant readout

Each ring has two 6-bit Gray counters, one on the rising and one on the falling edges of its output (`ustov_phase_counter`), and its tap is sampled as a level beside them. All 13 bits pass a two-flop synchronizer into clk_m. The counters' reset is released through a two-flop synchronizer on the ring's own falling edge, so the first edge counted is a rising one and the rising count always equals the falling count or leads it by one. `ustov_quadrant` then forms

| Quantity | Formula | Meaning |
|---|---|---|
| high | rises[0] xor falls[0] | output high, the rising count leads |
| halves | 2 rises − high (7 bits) | half-cycle count modulo 128 |
| quarters | 2 halves + not(qd xor high) (8 bits) | quarter count modulo 256 |

The tap lags the output by 4/14 cycle, so it is low early in a high half and high early in a low half, and the low bit of the quarter count rises once within each half. Every edge of either signal changes exactly one sampled bit and moves the count by one, so a sample taken on an edge reads the count on one side of it and is wrong by one quadrant at most. The four quadrants span 2/7, 3/14, 2/7 and 3/14 of a cycle.

### Error register and pseudo-DCO

At each sample the subtractor takes each ring's advance since the last sample, read unsigned because a ring never runs backwards (good to 63 cycles a sample), and integrates in quarter cycles

E(n+1) = E(n) + ΔP(n) − 4 (y(n) − 4)

where ΔP is the advance of VCO_p less that of VCO_n. E saturates at −32 and +92 (−8 and +23 whole counts) and never wraps. The DCO word DIN is E clamped to 0 to 60, that is 0 to 15.00 with two fraction bits. The pseudo-DCO adds DIN to the remainder of the last sample, gates the whole part (at most 15) onto the four eigen rates for the next 16 clk_m cycles, and keeps the two fraction bits as the next remainder. DIN stops at 15.00 so that the whole part never needs a 16th pulse. The OR of the gated rates enables a divide-by-2 counter in clk_m (ORR 2), and the differentiator gives y(n) = S_b(n) − S_b(n−1), from 0 to 8. The DWA pointer rotates the y cells on ctlp as before. In whole counts the design point stays g = 5, d = 0.5.

The count is sampled on the first clk_m edge after clk_s rises, the error and code change two cycles later, and sel one cycle after that. The DAC model adds one cycle, so every DAC step lands a quarter sample (250 ns) after its count sample.

### Valid and stalled rings

valid rises after 16 samples in which both rings' half-cycle counts moved, counted from the first sample after the reset release. A sample in which either ring's half-cycle count stood still drops valid and restarts the count, and it also sets the error register back to its reset value. When both rings run again, the loop therefore starts from the state that a reset leaves and valid returns 16 samples later, as after a reset, so a stalled ring never gives a valid code. The rule never fires in normal use: the slowest ring, VCO_p at the reversal from +150% to −150% FS with y still at 8 and K −40%, runs 1.35 cycles a sample, which moves its half-cycle count by at least two.

## Logic test

The loop logic has a self-checking logic bench and a reset test in Icarus, both around the real-number rings and DAC of the loop model (Logic benches). `make test-rtl` runs both and fails unless the logic bench reads no failing case and the reset test no unknown output. The logic bench covers the reset and the loop, stalled rings, the overdrive reversal at K −40% and +50%, every ring edge at the synchronizer inputs, the readout sampled on ring edges, every DIN from 0.00 to 15.00, the error register and DCO against an integer loop, the DWA selection and two channels on one sequence generator.

`make synth-rtl` maps the logic onto sky130_fd_sc_hd with Yosys and read_slang, with the lpflow cells don't-use, and fails on a netlist that `check -assert` rejects or that holds an lpflow cell. On 2026-12-25 at 02:58 UTC it gave 674 cells and 7,666 µm² at the typical liberty. The falling-edge counters map onto negative-edge flops, so the flow sees ph_p, ph_n and clk_m as the three clocks.

## Loop model

The loop model runs the logic above, unchanged, in Icarus around a real-number VCO pair and feedback DAC (model/ustov_vco_model.sv, model/ustov_dac_model.sv, model/ustov_loop_sweep_tb.sv). Only the analog blocks are replaced by their equations, so it covers what the transistor benches cannot afford: the loop gain range in fine steps, many start phases, every window position and the ctl pole.

Each VCO tunes to

f = K · (f0 ± (g/2) · u − d · (cells − 4))

where u is the differential input over 0.4 V, the sign is + for VCO_p, and cells is the number of DAC cells on that VCO's control node (y on ctlp, 8 − y on ctln). The frequency follows this target through a first-order ctl pole, and the phase is integrated exactly between retunes. Each ring emits four events a cycle: ph rises at a whole cycle, qd rises at the tap lag, ph falls half a cycle later and qd falls half a cycle after its rise. Each signal reaches the logic after its own buffer and bridge delay (1.0, 1.2, 1.3 and 1.1 ns for ph_p, qd_p, ph_n and qd_n), so the synchronizers see skewed edges.

| Symbol | Meaning | Value |
|---|---|---|
| f0 | VCO frequency at mid-scale, nominal K | 8 MHz |
| g/2 | input gain per VCO | 2.5 MHz per unit u |
| d | DAC strength per cell | 0.5 MHz |
| K | loop gain factor, 1 at nominal | 0.6 to 1.5 |
| tap lag | n4 behind the output | 4/14 cycle |
| ctl pole | first-order lag of the ring frequency | 2 and 5 MHz, each a sweep of its own |
| DAC lag | sel to DAC step | 62.5 ns |

K multiplies the whole control current, so it moves the mid-scale frequency as well as the input and DAC gains, and the fractional phases drift through the sample grid. In steady state the mean code is 4 + g·u / (1 + 2d), with g and d scaled by K, and the full-scale span is 10K / (1 + K) codes (5 at nominal). Every sweep starts by checking the long-run mean code against this line at four gains and inputs.

The clocks and resets follow the channel fixture. A case is one run of the testbench in which reset falls at the start of every run of the bench's length (53 µs a level for convert, 69 µs for linearity, 302 µs for recovery, 115 µs for wake; the sweep recorded below ran with the earlier 54 and 72 µs) and is released 1 µs later. The VCOs start from the start phases given to them and run freely through every reset, so every level of a bench starts at another phase, as on transistors. In start phase k (k = 0 … 39) VCO_p leads VCO_n by k/40 cycle, and the phase of VCO_n is drawn from a fixed seed (1730).

## Running the sweep

```
make rtl
make loop-sweep
```

The sweep compiles build/model/ustov_loop_sweep_tb.vvp, runs its cases three vvp runs at a time, and writes its report to the terminal and to build/model/loop_sweep.log. K runs from −40% to +50% of nominal in 1% steps, with every bench at each point and 40 start phases, and in 0.1% steps within ±1% of nominal with the linearity bench alone. `CORNER_K="a b c"` adds 0.1% steps within ±1% of each corner's measured K and judges the floor at the lowest of them. `LOOP_SWEEP_ARGS="--poles 4"` runs other ctl poles. `make test-model` runs the tests of the model and its measurement code, which the project's test command includes.

The figures are taken with the code of benches/post.py. The function figure is the smallest step of the averaged code over the mean step. inl is the bench's figure, the worst of its five window positions (0, 4, 8, 12 and 16 samples after the settled sample). floor is the worst end-point deviation over every window position that the record holds, and window is the worst distance of one level's window from its ideal code, in % of the ideal span.

## Results

Every figure below comes from the model (ideal analog blocks, no corner other than K) in one run of `make loop-sweep`, started 2026-12-25 at 03:17 UTC and finished at 04:47 UTC, 30,808 vvp runs with three at a time, 40 start phases from seed 1730. The model check passed at all four points for both poles (mean codes 5.2500, 2.7500, 6.6289 and 2.3125 against ideals of 5.2500, 2.7500, 6.6250 and 2.3125). Each column is the worst of the 40 start phases and of the K points in the band.

| K band | ctl pole | function | inl | floor | window | recovery (samples) | +150% FS code | −150% FS code | wake (µs) |
|---|---|---|---|---|---|---|---|---|---|
| −40% to −21% | 2 MHz | 0.9828 | 0.2885 | 0.3150 | 0.2893 | 33 | 6.809 | 1.191 | 47.53 |
| −20% to −9% | 2 MHz | 0.9875 | 0.2372 | 0.3162 | 0.2343 | 35 | 7.327 | 0.673 | 47.53 |
| −8% to +8% | 2 MHz | 0.9875 | 0.2690 | 0.2690 | 0.2083 | 35 | 7.500 | 0.412 | 47.53 |
| +9% to +20% | 2 MHz | 0.9890 | 0.2726 | 0.2726 | 0.2306 | 36 | 7.500 | 0.000 | 47.53 |
| +21% to +50% | 2 MHz | 0.9885 | 0.2560 | 0.2560 | 0.2328 | 36 | 7.500 | 0.000 | 47.53 |
| −40% to −21% | 5 MHz | 0.9843 | 0.3604 | 0.3604 | 0.3128 | 35 | 6.809 | 1.191 | 47.53 |
| −20% to −9% | 5 MHz | 0.9879 | 0.2464 | 0.2464 | 0.2343 | 35 | 7.327 | 0.673 | 47.53 |
| −8% to +8% | 5 MHz | 0.9874 | 0.2303 | 0.2685 | 0.2289 | 35 | 7.500 | 0.408 | 47.53 |
| +9% to +20% | 5 MHz | 0.9890 | 0.2367 | 0.2367 | 0.2054 | 36 | 7.500 | 0.000 | 47.53 |
| +21% to +50% | 5 MHz | 0.9855 | 0.2301 | 0.2508 | 0.2541 | 36 | 7.500 | 0.000 | 47.53 |

In the 0.1% steps within ±1% of nominal the floor reaches 0.2581% FS (K −0.9%, 2 MHz) and 0.2585% FS (K −0.8%, 5 MHz), and the single worst window 0.2197% FS. The review case of a ring 0.2% fast with VCO_p 0.75 cycle ahead, which gave 0.59% FS with the one-cycle readout, now gives 0.1469% FS at worst over 5,920 windows. A +150% FS overdrive held for 250 µs at K +40% and +50% never lets the averaged code fall below 7.500.

The loop converts and recovers over the whole K range: the function figure stays above 0.98 against the specification's 0.5, recovery takes at most 36 samples against 100, the overdrive codes stay at the correct end, and wake is 47.53 µs at every K, set by the logic's 16 samples to valid and the window.

### About each corner's K

The span bench of that time, whose copies took 1.15 µA of reference and no ring-output wire, put K at +10.5% (tt), −15.7% (ss_1v62_0c) and +36.8% (ff_1v98_85c) of the design point. A second run, `python3 model/loop_sweep.py --corner-k 10.5 -15.7 36.8 --k -16 10 37 --poles 4 --log build/model/loop_sweep_corners.log`, started 2026-12-25 at 05:28 UTC and finished at 05:40 UTC (3,604 vvp runs), took 0.1% steps within ±1% of each of them with a 4 MHz pole, near the drawn core's ctl pole.

| About | Worst floor (% FS) | At K | Worst window (% FS) |
|---|---|---|---|
| nominal | 0.2581 | −0.3% | 0.2139 |
| tt, +10.5% | 0.2797 | +11.1% | 0.2372 |
| ss_1v62_0c, −15.7% | 0.3194 | −14.7% | 0.2418 |
| ff_1v98_85c, +36.8% | 0.2552 | +35.8% | 0.2293 |

The span bench, with 1 µA into each copy and the channel's wire on the ring outputs, now puts K at −9.2% (tt), −27.9% (ss_1v62_0c) and +13.1% (ff_1v98_85c) of the design point (design note of the VCO, section Results). The tenth steps were not run about these points, so the table above does not hold them. In the 1% steps of the main sweep, tt's band (−20% to −9%) reads a floor of at most 0.3162% FS, ss_1v62_0c's (−40% to −21%) at most 0.3150% FS with a 2 MHz pole and 0.3604% FS with a 5 MHz pole, and ff_1v98_85c's (+9% to +20%) at most 0.2726% FS. At the three whole-bench points of the earlier K (−16%, +10% and +37%) the function figure was at least 0.9914, recovery at most 36 samples, and the overdrive codes at least 7.4485 and at most 0.5809.

The quantization floor misses its budget of 0.25% FS in the plan's end-point linearity table. It is 0.26% FS about nominal, 0.32% FS about K −15.7%, and 0.32% (2 MHz pole) to 0.36% FS (5 MHz pole) at its worst over the whole range, at K −13% and −31%, the second in the band that holds the slow corner's K of −27.9%. The quadrant readout took the floor from 0.63% FS to well under half of that, close to the per-sample model's 0.23%; what remains is set by the integer output code. With up to 0.36% FS at the slow corner the specification's 0.5% FS leaves 0.14% FS for nonlinearity and mismatch, against the 0.25% that their budgets take together, so the linearity row has less margin at ss_1v62_0c than the plan intended. Narrowing the corners' K spread (design note of the VCO, Open points) is the way to recover it.

## Drawn ring in the model

The ideal model gives both rings the same K, a free-running frequency of 8 MHz times K, an output duty cycle of one half and a tap 4/14 cycle behind the output. The drawn core differs in each of these, so the sweep can now set them per ring. Every default leaves the model as it was.

| Option of loop_sweep.py | Plusargs of the testbench | Meaning |
|---|---|---|
| `--scale P N` | `+scale_p`, `+scale_n` | each ring's own share of K (1) |
| `--offset P N` | `+offset_p_mhz`, `+offset_n_mhz` | each ring's free-running error in MHz at nominal K, multiplied by K like the rest of the ring (0) |
| `--timing-p`, `--timing-n` | `+duty_p`, `+tap_lag_p`, `+tap_duty_p` and the same for n | duty cycle of ph, rise of qd after the rise of ph, and duty cycle of qd, in cycles (0.5, 4/14, 0.5) |
| `--dac-scale` | `+dac_scale` | strength of a DAC cell against the input gain (1) |
| `--pair-mismatch`, `--pair-offsets` | | a grid of K mismatch in % and free-running offset in MHz of ring p over ring n, split evenly |
| `--mode floor`, `--mode recovery` | | only the linearity or the recovery bench over the K points and the pair grid |
| `--workers` | | vvp runs at once (3), also `LOOP_SWEEP_WORKERS` in `make loop-sweep` |

The ring model checks that its four events keep their order (ph rise, qd rise, ph fall, qd fall), because the quadrant decoder needs it. The check of the pair's edge count allows for the input and DAC terms that a scale mismatch lets into the sum. The model check at the start of every sweep always runs on a matched pair.

### Timing of the drawn ring

The drawn ring was measured with a scratch deck cut from the run folder of `signoff sim signoff/ustov_core.toml core_span --corner CORNER --out build/runs/core_CORNER` on 2026-12-25. It holds the extracted core, the bias, the four buffers and the flip-flop loads of the core_span bench, with both control currents at 4.8 µA ("mid") or at the bench's +FS and −FS currents ("FS"), runs 5 µs, and takes every crossing of half the supply after the first microsecond.

| Corner, currents | Ring | f (MHz) | ph duty | qd lag | qd duty | raw output duty |
|---|---|---|---|---|---|---|
| tt, mid | p | 7.5331 | 0.4074 | 0.2735 | 0.4643 | 0.5122 |
| tt, mid | n | 7.5301 | 0.4078 | 0.2734 | 0.4646 | 0.5120 |
| tt, FS | p | 10.2637 | 0.4003 | 0.2716 | 0.4614 | 0.5070 |
| tt, FS | n | 4.9784 | 0.4110 | 0.2737 | 0.4660 | 0.5187 |
| ff_1v98_85c, mid | p | 7.7533 | 0.3192 | 0.2645 | 0.3966 | 0.5496 |
| ff_1v98_85c, mid | n | 7.7494 | 0.3203 | 0.2643 | 0.3964 | 0.5490 |
| ff_1v98_85c, FS | p | 10.9340 | 0.2597 | 0.2603 | 0.3536 | 0.5403 |
| ff_1v98_85c, FS | n | 4.9966 | 0.3390 | 0.2675 | 0.3962 | 0.5649 |

The two drawn rings differ by 3.0 kHz at tt and 3.9 kHz at ff_1v98_85c at mid code, which is small beside the pair mismatch that the samples show. The raw ring is nearly even, and the buffers shorten the high half of ph by 13.9 ns at tt and 29.7 ns at ff_1v98_85c (failure note "The output buffers make the ring's quadrants uneven"). The drawn ring also runs slower at mid code than the model's 8 MHz times K (8.84 MHz at tt, 10.94 MHz at ff_1v98_85c), and its DAC is stronger against the input gain: the measured code spans (4.686 codes at tt from the linearity bench's end levels, 5.377 at ff_1v98_85c from the recovery reference) with the vco_span figures of 5.489 and 7.026 MHz give d of 0.672 and 0.807 MHz a cell, 1.216 and 1.18 times the model's 0.5 K.

### Drawn ring and pair mismatch

Every run below is `python3 model/loop_sweep.py` with a 4 MHz ctl pole, 40 start phases from seed 1730 and one worker, started on 2026-12-25 between 08:35 and 08:48 UTC, with the log in build/study/. "tt timing" is `--timing-p 0.4074 0.2735 0.4643 --timing-n 0.4078 0.2734 0.4646`, "ff timing" is `--timing-p 0.3192 0.2645 0.3966 --timing-n 0.3203 0.2643 0.3964`. An offset of −1.19 MHz puts the tt rings at the drawn 7.53 MHz. At ff_1v98_85c an offset of −1.421 MHz puts them at 9.00 MHz, the nearest frequency to the drawn 7.75 MHz with the same quarter-cycle fraction (4f a whole number) at which ring p keeps running through the −150% FS overdrive. The drawn 7.75 MHz itself (offset −2.335 MHz) stops ring p in the linear model during the overdrive, so that run was dropped.

| Case | Arguments beyond `--poles 4 --workers 1` | inl, worst (% FS) | floor, worst (% FS) |
|---|---|---|---|
| tt, drawn frequency and timing | `--mode floor --k 10.5 --offset -1.19 -1.19`, tt timing | 0.2450 | 0.2454 |
| the same, pair offsets of ±0.05 to ±0.2 MHz | `--pair-offsets -0.2 -0.15 -0.1 -0.05 0.05 0.1 0.15 0.2` | 0.2450 | 0.2797 |
| the same, K mismatch of ±3% and ±6% with offsets of 0 and ±0.1 MHz | `--pair-mismatch -6 -3 3 6 --pair-offsets -0.1 0 0.1` | 0.2454 | 0.2802 |
| tt, drawn DAC strength, K mismatch 0 and 4%, offsets 0 to ±0.2 MHz | `--dac-scale 1.216 --pair-mismatch 0 4 --pair-offsets -0.2 -0.1 0 0.1 0.2` | 0.2732 | 0.3113 |

| Case | Arguments beyond `--mode recovery --k 36.8 --poles 4 --workers 1` | recovery, worst (samples) | wander, worst (% of span) |
|---|---|---|---|
| ff timing alone | ff timing | 35 | 0.240 |
| ff timing, 9.00 MHz | `--offset -1.969 -1.969`, ff timing (8.25 MHz, the same fraction) | 36 | 0.208 |
| ff timing, 9.00 MHz, drawn DAC strength, pair offsets 0 and ±0.1 MHz | `--offset -1.421 -1.421 --dac-scale 1.18 --pair-offsets -0.1 0 0.1`, ff timing | 35 | 0.282 |

The model does not reproduce either transistor figure. Under every ring-pair mismatch of the size that the samples show, with the drawn ring's frequency, timing and DAC strength, inl stays at or under 0.2737% FS and the floor under 0.32% FS, against 0.5923 and 0.5958% FS in samples 4 and 3. At ff_1v98_85c the settled average wanders by at most 0.28% of the span and recovers within 36 samples, against 0.8% and 201 samples on transistors. What raises the transistor figures lies outside what the model holds: the frequency dependence of the buffer delays (the model keeps the timing in cycles), DAC cell mismatch under DWA, and slow analog memory in the control path. The window's floor with ideal, equal rings is therefore not the whole cause of either miss.

### Candidates for a lower floor

Each candidate was built on a scratch copy of rtl/ and run with the same deck and arguments as the matching row above (tt: `--mode floor --k 10.5 --offset -1.19 -1.19 --dac-scale 1.216`, tt timing, the grid of K mismatch 0 and 4% and offsets 0 to ±0.2 MHz; ff: the last recovery row). The dither comes from a 15-bit LFSR (x^15 + x^14 + 1) in the sequence generator, stepped on clk_m, so that channels can share it. Each channel holds its low bit or bits at the count sample and adds them to the DCO word in quarter counts, ahead of the clamp, without storing them in the error register.

| Candidate | inl at tt, worst (% FS) | floor at tt, worst (% FS) | recovery at ff (samples) | wander at ff (% of span) | Verdict |
|---|---|---|---|---|---|
| present logic | 0.2732 | 0.3113 | 35 | 0.282 | reference |
| one-bit dither, 0 or 1 quarter (tt timing and frequency, no DAC scale, offsets only) | 0.2454 | 0.2454 | not run | not run | no change against 0.2450 and 0.2797 for the present logic in the same grid |
| two-bit dither, 0 to 3 quarters | 0.2737 | 0.3505 | 36 | 0.358 | no gain, the floor and the wander rise |
| even quadrants (duty 0.5, tap lag 0.25, tap duty 0.5 on both rings), present logic | 0.3113 | 0.3113 | not run | not run | no gain, and it would be a change to the buffers |

The dither does not lower the worst case. The floor's worst windows come from the integer output code through the 32-sample triangular window, and a random pattern of the DCO's remainder reaches about the same window error, three standard deviations out over 40 start phases and 5 positions, as the locked patterns it breaks up. No candidate clearly lowers the worst case, so none was built into rtl/, and no transistor run was made for one.
