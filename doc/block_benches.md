# Benches

Every analog bench is a plain ngspice deck under benches/ that prints its figures as `name = number`. The sndr, agreement, logic, reset and flow benches are commands instead, which run their own decks or tools in signoff's run folder and print their figures the same way. signoff supplies the models, corner, seed and cells, and the decks instantiate the cells by name. The whole-channel benches include blocks/ustov_channel.spice and benches/channel_fixture.spice, which hold the channel with its loop logic in Icarus through d_cosim, the clocks with real edges, the inputs through 10 kΩ and iref from its own supply. ustov_core is drawn, so every bench that instantiates it simulates its extracted netlist. The block benches that load the front end with the VCO control devices and the DAC (gm_op, gm_transfer, noise, vco_noise, bias_start) instantiate ustov_vco and ustov_dac directly and run their schematics.

## Running a bench

```
make rtl layout
signoff sim signoff/ustov.toml power --corner tt --out build/work/power
```

`make rtl` builds build/rtl/ustov_cosim.vvp, which every whole-channel bench loads, and `make layout` draws the core that signoff extracts. Give each concurrent run its own folder with `--out`. The core's own bench runs with `signoff sim signoff/ustov_core.toml core_span --corner tt`.

## What each bench does

| Bench | Circuit | Stimulus | Figures |
|---|---|---|---|
| convert | whole channel | five DC levels from −90% to +90% FS, 53 µs each, each from its own reset | `step_uniformity` |
| linearity | whole channel | 10, 50 and 90% FS, 69 µs each, each from its own reset | `inl_pct_fs`, the worst of five window positions, and `gain_error_pct` |
| power | whole channel | mid-scale, reset released at 1 µs | `analog_power_uw`, vdda plus the iref pin |
| sleep | whole channel | mid-scale, sleep asserted after ten samples | `sleep_current_na`, vdda plus the iref pin |
| recovery | whole channel | +150% FS, −150% FS from 51 µs, +50% FS from 101 µs, then a +50% FS reference run from its own reset at 302 µs | `recovery_samples`, `overdrive_high_code`, `overdrive_low_code` |
| wake | whole channel | a +50% FS reference run, then a run that resets at 115 µs, sleeps until 125 µs and is timed from its wake | `wake_us` |
| span | gm, the drawn core and four buffers, two copies | pins at 0.6/0.2 V and 0.2/0.6 V, DAC at mid code | `vco_span_mhz` |
| gm_op | bias, gm, DAC and both VCOs | operating points with the pins at 0.1 V and 0.7 V | `headroom_min_v` and each device's margin |
| gm_transfer | bias, gm, DAC and both VCOs | DC sweep over ±90% FS in 73 points, DAC at mid code | `gm_hd3_dbc` from a cubic fit (benches/transfer.py), c1, c3 and the tails |
| noise | bias, gm, DAC and both VCOs | .noise from 0.5 to 500 Hz, DAC codes 4, 6 and 8 | `input_noise_uvrms`, the worst code, with each group |
| vco_noise | the same front end, both rings at their static point | .noise from 0.5 to 500 Hz | `vco_noise_uvrms` with its groups, `ctl_pole_mhz` |
| bias_start | bias, gm, DAC and both VCOs | sleep released | `bias_start_us` |
| core_span | the drawn core alone, with its bias | control currents of ±FS from PMOS mirrors, DAC at mid code | `vco_span_mhz` |
| sndr | block decks (gm_core_transfer, dac_units, vco_transfer, noise, vco_noise), then the real-number model in Icarus | a −6 dBFS tone at 99.18 Hz, 2^17 samples after settling | `sndr_db`, with the noise below the first counted bin added from .noise |
| agreement | the whole channel at 10, 50 and 90% FS (three ngspice runs at once, 69 µs each), then the model at the same levels from the same reset | DC levels | `model_error_pct_fs` |
| logic | the loop logic around real-number rings and DAC, in Icarus | 83 self-checking cases | `failures` |
| reset | the same, with reset as an edge after time 0 | a run, a sleep, a reset in mid-sample and one with the rings stopped | `unknown_outputs` |
| flow | the loop logic through the stock OpenROAD flow for sky130hd | slow and fast Liberty, 5% derate | `route_violations`, `setup_slack_ns`, `hold_slack_ns` |

Every whole-channel bench holds rst_n high for the first 20 ns and then low until 1 µs into each run, so that reset arrives as an edge, and fails unless four DAC cells sit on each side at the end of the first reset. The noise figures are estimates from .noise, because ngspice has no periodic noise analysis; they use the default sparse solver, since KLU breaks .noise.

Two record benches run outside CI, because their circuit time is too long for it: `make transfer` runs the whole channel at nine DC levels over ±90% FS at the three corners (mk/transfer.toml), and `make crossings` runs the shortest block benches at the crossings of the specification's ranges (mk/crossings.toml). benches/vco_tune.sp and benches/vco_start.sp are hand benches of one ring, run from a scratch folder with a corner file from benches/corners (design note of the VCO).

## CI time

Each figure below is the wall time of one run in the clean-clone CI run of this design (`.ci/run`, started 2026-12-26 at 06:24 UTC, 4,181 s in all on 8 cores, green), from the run's netlist to its last output. Every ngspice run is one thread and signoff ran 8 at a time on 8 cores with nothing else on the machine, so the wall time of a run is close to its CPU time. The agreement bench runs its three transistor levels as three ngspice processes at once.

| Bench | Circuit time | Runs | Seconds a run | Seconds in all | CPU s a µs |
|---|---|---|---|---|---|
| convert | 265 µs | tt, ss, ff | 760, 717, 768 | 2,245 | 2.7 to 2.9 |
| linearity | 207 µs | tt, ss, ff and 8 mismatch samples at tt | 1,276 to 1,419 | 14,893 | 6.2 to 6.9 |
| recovery | 388 µs | tt, ss, ff | 1,124, 1,056, 1,077 | 3,257 | 2.7 to 2.9 |
| wake | 325 µs | tt, ss, ff | 873, 834, 949 | 2,656 | 2.6 to 2.9 |
| power | 30 µs | tt | 189 | 189 | 6.3 |
| sleep | 29 µs | tt, ss, ff | 44, 40, 46 | 130 | 1.4 to 1.6 |
| bias_start | 60 µs | tt, ss, ff | 192, 179, 146 | 517 | 2.4 to 3.2 |
| span | 7 µs | tt, ss, ff | 50, 50, 67 | 167 | 7.1 to 9.6 |
| gm_op, gm_transfer, noise, vco_noise | operating point, DC sweep and .noise | tt, ss, ff, and gm_op and gm_transfer at three crossings | 1 to 11 | about 85 | |
| sndr | block decks and 131,161 µs of the model | tt, ss, ff and 8 mismatch samples at tt | 193 to 241 | 2,312 | |
| agreement | 3 × 69 µs of the whole channel, and the model | tt | 273 | 273 | |
| logic, reset | Icarus | one run each | 5, under 1 | 5 | |
| flow | stock OpenROAD flow, two cores | one run | 144 | 144 | |
| core_span (core configuration) | 7 µs | tt, ss, ff | about 6 | 20 | |
| planted faults (the faults check) | span at three corners, logic, sndr at three corners | | | 465 | |

The runs of signoff/ustov.toml add up to about 26,900 s, so 8 cores need at least about 3,360 s, and its spec check took 3,651 s and its faults check 465 s more, because signoff runs the planted faults after the rows. signoff starts the runs in the order of the specification's rows, so recovery and wake, the longest after linearity, start only after the eight mismatch samples of linearity and the eleven sndr runs. The linearity bench, at a 1 ns step under ngspice's own truncation tolerance, takes more than half of the runs' time, and the other whole-channel benches ran at 2.6 to 2.9 CPU s a microsecond against the plan's budget of 2. The model's benches add about 2,600 s of runs and the faults check about 470 s, so the CI run misses the specification's aim of 30 minutes by a wide margin and takes more than an hour.

## Simulator settings

The whole-channel decks run ngspice with its default tolerances (reltol 1e-3, abstol 1e-12, vntol 1e-6, chgtol 1e-14), trapezoidal integration and KLU. ngspice lowers the analog truncation tolerance from 7 to 1 whenever digital devices are present, and a run then takes about twice as long, so convert, recovery and wake set it back with `set xtrtol=7`. The sleep deck now does the same. Its figure stays put (2.9815 nA at 7 against 2.9826 nA at 1, from `signoff sim signoff/ustov.toml sleep --corner ff_1v98_85c` and a copy of its deck without the line, and 2.98 nA in the CI run), and the run takes 54 instead of 98 CPU s. The power deck keeps the tolerance at 1, because at 7 its averaged supply current reads 1.0% higher (39.550 against 39.181 µW, from `signoff sim signoff/ustov.toml power --corner tt` with the line and the deck as it stands). The linearity deck keeps it at 1 too and holds its largest step to 1 ns (section Time step of the linearity bench).

The settings were judged on a scratch copy of the channel, built from the deck that `signoff sim signoff/ustov.toml power --corner tt` writes (the same extracted core, cells and logic), at tt with +50% FS at the input and one thread for 21 µs. The scratch decks are not part of the project. Two cases were run for each setting:

- Loop closed, reset released at 1 µs as in the benches, for the CPU time and the code sequence.
- Loop open, with reset held so that the DAC keeps four cells on each side, for the phase that each ring accumulates from 3 to 20.5 µs. With the loop closed, the first code that differs changes the DAC current and every later phase, so only the open loop shows the error of the integration itself.

The reference runs at reltol 1e-5, abstol 1e-13, vntol 1e-7 and xtrtol 1. A second reference at reltol 3e-6 agrees with it to 0.006 cycles on VCO_p and 0.009 cycles on VCO_n, so it is converged far below a quadrant. The rings run at 9.0 MHz (VCO_p) and 6.7 MHz (VCO_n) and accumulate 157.7 and 117.2 cycles over the 17.5 µs.

| Setting | CPU s a µs, loop closed | Time points | Phase error VCO_p, VCO_n (cycles) | Codes against the present settings, loop closed |
|---|---|---|---|---|
| present (reltol 1e-3, xtrtol 7, tran 10n) | 2.97 | 15,361 | −1.19, −0.62 | equal |
| tran step 50n | 2.65 | 15,361 | −1.19, −0.62 | equal, same time points |
| xtrtol 14 | 2.55 | 11,790 | −0.53, −0.60 | differ from 6.5 µs |
| reltol 3e-3 | 1.91 | 10,856 | +0.21, −0.88 | differ from 7.5 µs |
| reltol 1e-4 | 7.30 (loop open) | 50,808 (loop open) | −0.58, −0.41 | not run |
| vntol 1e-5 | 2.61 | 15,106 | −1.12, −0.25 | differ from 5.5 µs |
| abstol 1e-10 | 2.73 | 15,013 | −0.86, −0.17 | differ from 10.5 µs |
| bypass 1 | 1.98 | 15,092 | −7.68, −6.95 | differ from 5.5 µs |
| method gear | 5.10 | 25,508 | not run | differ from 5.5 µs |
| reference (reltol 1e-5) | 23.7 | 196,663 | 0 | differ from 4.5 µs |

The CPU times carry about ±10% of spread from the load of the shared machine: the present settings and the 50 ns step give the same time points and waveforms, yet read 2.97 and 2.65.

No setting is taken up. The present settings already leave each ring 0.6 to 1.2 cycles behind the reference over 17.5 µs, which is 2.5 to 5 quadrants, and each setting that changes the numerics moves at least one ring by 0.36 cycles or more against them. The code sequence cannot tell settings apart either, because the reference's own codes part from those of the present settings at 4.5 µs. reltol 3e-3 and device bypass save the most, about a third of the time, and bypass runs both rings about 4.5% slow. Gear integration takes more than twice the time points. The 50 ns step changes nothing.

Note that the present settings run both rings slow, VCO_p by 0.76% and VCO_n by 0.53%, so the differential frequency that the loop reads is about 1.4% low at +50% FS. The faster ring loses more, so the error acts as a small compression of the VCO pair's gain. reltol 1e-4 halves the error at 2.8 times the CPU time, and only reltol 1e-5 removes it, at eight times. CI cannot afford either, so the benches keep the present settings and their figures carry this bias.

In the present-settings run, `rusage all` splits the 61.6 s of transient analysis into device evaluation (45.8 s), matrix factoring (8.4 s), solving (2.4 s) and truncation-error control (1.6 s). The remaining 3.3 s, about 5%, covers the bridges and the Icarus side of d_cosim. The edges of clk_m are breakpoints, and ngspice restarts at a short first-order step after each one. With the loop open and clk_m held low, the run needs half the time points (7,730 against 14,995) and 21% less CPU time. The clocks' real edges are part of the bench, so they stay. A clk_m made from a 16 MHz sine through two kit inverters, which has real edges but no breakpoints, took 92.7 instead of 98.1 CPU s on the first 30 µs of the linearity deck at tt (scratch copies of the deck that `signoff sim signoff/ustov.toml linearity --corner tt` writes, 2026-12-25 09:50 UTC), about 5%, so it was not taken either.

## Time step of the linearity bench

The linearity deck holds its largest step to 1 ns, under a seventieth of a ring period at +80% FS at the fast corner (about 14 MHz), and keeps ngspice's own truncation tolerance. `make -j2 step-check` (mk/step_check.mk) runs the deck at ff_1v98_85c as it stands and again from a copy that benches/step_check.py writes with the largest step halved and no truncation tolerance of its own, and fails when the two gain errors differ by more than half a point. Its result is recorded here.

| Deck | Largest step, truncation tolerance | gain_error_pct | inl_pct_fs | Time points | Run |
|---|---|---|---|---|---|
| linearity.sp | 1 ns, ngspice's own | 9.522 | 0.3023 | 464,841 | the two runs of `make -j2 step-check`, 2026-12-26 05:02 to 05:27 UTC, and its comparison |
| the halved copy | 0.5 ns, ngspice's own | 8.860 | 0.1014 | 603,910 | the same |

The check misses, by 0.662 points against 0.5, so at the fast corner the deck's gain error still moves by two thirds of a point with the step, and the figure at 1 ns may lie that far or further from a converged one. The miss is the step and not the start phase at which the rings meet the windows: each deck run again with reset released 1 ns later (scratch copies, 2026-12-26 05:31 to 06:00 UTC) read 9.375 at 1 ns and 8.971 at 0.5 ns, 0.15 and 0.11 points from the runs above. A reference at 0.25 ns stopped with "Timestep too small" at 123 µs. The check stands in signoff/pending.

## Record lengths

Each whole-channel run starts with reset asserted at its start and released 1 µs later. The logic takes its first sample after the release as a partial one and raises valid 16 samples later, so the first valid code is read 16.5 µs after the release and a run of L µs holds L − 17 valid codes. Each record below, except those of recovery, wake and span, is now the shortest that gives its figures what they use.

| Bench | Old record | New record | Codes or time that set it |
|---|---|---|---|
| convert | 5 × 54 µs = 270 µs | 5 × 53 µs = 265 µs | 36 valid codes a level, 4 to settle and one 32-sample window |
| linearity | 3 × 72 µs = 216 µs | 3 × 69 µs = 207 µs | 52 valid codes a level, 4 to settle and windows starting up to 16 samples later |
| recovery | 388 µs | 388 µs | unchanged, 201 samples at +50% FS after the overdrive, then a reference run of 86 µs for 69 valid codes |
| wake | 325 µs | 325 µs | unchanged, a reference run of 115 µs for 98 valid codes, 10 µs of sleep, then 200 µs after the wake |
| power | 31 µs | 30 µs | reset released at 1 µs, then ten samples averaged from 20 µs, 2.5 µs after valid |
| sleep | 30 µs | 29 µs | reset released at 1 µs, sleep ten samples later, then 10 µs averaged from 8 µs after sleep |
| bias_start | 80 µs | 60 µs | end values from 45 to 50 µs after the release, more than twice the 20 µs limit, and the drift check 10 µs before them |
| span | 7 µs | 7 µs | not changed |

The levels of convert and linearity start at other VCO phases than before, because the rings run on through every reset, so figures near the window's quantization floor can move by a window step (1/272 of a code).

The recovery and wake records stay as they were. Their shortest forms were run at ff_1v98_85c, where the averaged code at +50% FS wanders by about as much as the settling band. Recovery with 200 samples after the overdrive (twice the 100-sample limit) and a reference of 68 valid codes, and wake with a reference run of 85 µs (68 valid codes), both ended outside the band, so each bench gave no figure at all, and recovery lost its overdrive codes with it (failure notes "Recovery bench gave no figure with a 200-sample record" and "Wake bench gave no figure at ff with a shorter reference run").

The loop model repeats these records, and it must take the new values of 53 µs a level for convert and 69 µs for linearity. The recovery timing (302 and 388 µs) and the wake timing (115, 125 and 325 µs) are unchanged. tests/test_record_lengths.py reads each deck's timing and checks that post.py accepts a record of that length and refuses one a microsecond shorter than its figures need.

## Runs with the new records

Each run below is one `signoff sim signoff/ustov.toml BENCH --corner CORNER` of the deck as it stands, timed with /usr/bin/time, against the same bench in the CI run. CPU seconds are user and system time of the whole command. The CI column gives that run's seconds a run.

| Bench | Corner | Figure | CI run | New record | CPU s, CI run | CPU s, new |
|---|---|---|---|---|---|---|
| convert | tt | step_uniformity | 0.9895 | 0.9913 | 793 | 756 |
| linearity (`--samples 0`) | tt | inl_pct_fs | 0.2742 | 0.2742 | 560 to 640 | 566 |
| | | code_10pct | 2.1235 | 2.1235 | | |
| | | code_50pct | 4.0022 | 4.0029 | | |
| | | code_90pct | 5.8721 | 5.8691 | | |
| | | gain_error_pct | −6.287 | −6.36 | | |
| linearity (`--samples 0`) | ff_1v98_85c | inl_pct_fs | 0.344 | 0.4479 | 560 to 640 | 690 |
| | | gain_error_pct | 7.151 | 7.243 | | |
| wake, 295 µs record, since restored | tt | wake_us | 55.53 | 55.53 | 878 | 808 |
| wake, 295 µs record, since restored | ff_1v98_85c | wake_us | 74.53 | no figure | 952 | 1,039 |
| power | tt | analog_power_uw | 39.177 | 39.181 | 217 | 203 |
| sleep | ff_1v98_85c | sleep_current_na | 2.98 | 2.9815 | 121 | 54 |
| bias_start | ss_1v62_0c | bias_start_us | 9.81 | 9.8127 | 271 | 203 |

The linearity levels now start at other VCO phases, so the 90% FS level moved by 0.0030 codes (0.064% FS, less than one window step of 1/272 of a code) and the 50% level by 0.0007 codes. The worst window position stayed at 0.2742% FS, and the gain error follows the 90% level. The step uniformity of convert moved by 0.0018 for the same reason.

At ff_1v98_85c the linearity figure rose from 0.344 to 0.4479% FS, which leaves 0.052% FS to the limit. The worst window is now the last position (16 samples after the settled sample, 0.4479) and the first reads 0.4103, while the other three read 0.17 to 0.24. This is the window's quantization floor at the fast corner's K seen from other start phases, about one and a half window steps (one step is 0.069% FS of this corner's 5.36-code span), and not a change of the circuit. The CI run's 0.344 was one draw of the same floor, so the row's margin at ff should be taken as about 0.05% FS.

Recovery was run only in its 200-sample form at ff_1v98_85c (1,052 CPU s, no figure), and wake only in its 295 µs form. Both decks are back as they were, so the CI run's figures stand for them. Convert was not run at ss_1v62_0c or ff_1v98_85c, linearity not at ss_1v62_0c nor with its mismatch samples, and span was not run.
