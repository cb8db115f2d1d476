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

`make test-rtl` compiles rtl/ with tests/rtl/ustov_logic_tb.sv and the two real-number models, runs it in Icarus and exits non-zero on any failure, an unknown value included. It checks:

- reset: the channel starts with every flop unknown (rst_n held high from time 0), and the reset edge at 20.5 ns gives sel 8'h0f, code 4 and valid low with nothing unknown; no output is unknown after it;
- valid rises 16 samples after the release, and the mean code at +50% FS is 5.25;
- each ring stalled in turn, and both, drops valid within two samples, holds the error at its reset value, and valid returns 15 to 18 µs after the rings run again with the loop settled;
- the reversal from +150% to −150% FS keeps valid high at K −40% and +50%, with both overdrive codes at the correct end;
- every edge of ph and qd of both rings in the whole-channel run (about 67,000 edges) changes exactly one sampled bit and moves the decoded count by one quadrant;
- a separate readout, sampled 1 ps before, exactly on and 1 ps after each edge of both signals at 1.35, 8 and 20.6 MHz and with tap lags of 0.22, 0.286 and 0.35 cycle, reads the count before, either, and after the edge;
- every DIN from 0.00 to 15.00 held for four samples gives the right enables, S_b steps and remainders, and the eigen rates never overlap;
- the error register, DCO and differentiator match an integer loop code for code through ten patterns that drive the error through both saturation limits, DIN through 0 and 15.00, and the quarter counts through their wrap.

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

The clocks and resets follow the channel fixture. A case is one run of the testbench in which reset falls at the start of every run of the bench's length (54 µs a level for convert, 72 µs for linearity, 302 µs for recovery, 115 µs for wake) and is released 1 µs later. The VCOs start from the start phases given to them and run freely through every reset, so every level of a bench starts at another phase, as on transistors. In start phase k (k = 0 … 39) VCO_p leads VCO_n by k/40 cycle, and the phase of VCO_n is drawn from a fixed seed (1730).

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

The drawn core's span through the transconductor puts K at +10.5% (tt), −15.7% (ss_1v62_0c) and +36.8% (ff_1v98_85c) of the design point (design note of the VCO). A second run, `python3 model/loop_sweep.py --corner-k 10.5 -15.7 36.8 --k -16 10 37 --poles 4 --log build/model/loop_sweep_corners.log`, started 2026-12-25 at 05:28 UTC and finished at 05:40 UTC (3,604 vvp runs), took 0.1% steps within ±1% of each of them with a 4 MHz pole, near the drawn core's ctl pole.

| About | Worst floor (% FS) | At K | Worst window (% FS) |
|---|---|---|---|
| nominal | 0.2581 | −0.3% | 0.2139 |
| tt, +10.5% | 0.2797 | +11.1% | 0.2372 |
| ss_1v62_0c, −15.7% | 0.3194 | −14.7% | 0.2418 |
| ff_1v98_85c, +36.8% | 0.2552 | +35.8% | 0.2293 |

The CI run of this landing, after a later change to the bias mirror, read the span at +9.8%, −16.8% and +40.5% of the design point. The tenth steps were not run again about those points: tt's lies inside its window, ss_1v62_0c's 0.1% beyond it, and ff_1v98_85c's 2.7% above its window, where the 1% steps of the main sweep give at most 0.25% FS (5 MHz pole, +21% to +50%). At the three whole-bench points (K −16%, +10% and +37%) the function figure was at least 0.9914, recovery at most 36 samples, and the overdrive codes at least 7.4485 and at most 0.5809.

The quantization floor misses its budget of 0.25% FS in the plan's end-point linearity table. It is 0.26% FS about nominal, 0.32% FS about the lowest corner's K, and 0.32% (2 MHz pole) to 0.36% FS (5 MHz pole) at its worst over the whole range, at K −13% and −31%. The quadrant readout took the floor from 0.63% FS to well under half of that, close to the per-sample model's 0.23%; what remains is set by the integer output code. With 0.32% FS at the slow corner the specification's 0.5% FS leaves 0.18% FS for nonlinearity and mismatch, against the 0.25% that their budgets take together, so the linearity row has less margin at ss_1v62_0c than the plan intended. Narrowing the corners' K spread (design note of the VCO, Open points) is the way to recover it.
