# Benches

Every bench is a plain ngspice deck under benches/ that prints its figures as `name = number`. signoff supplies the models, corner, seed and cells, and the decks instantiate the cells by name. The whole-channel benches include blocks/ustov_channel.spice and benches/channel_fixture.spice, which hold the channel with its loop logic in Icarus through d_cosim, the clocks with real edges, the inputs through 10 kΩ and iref from its own supply. ustov_core is drawn, so every bench that instantiates it simulates its extracted netlist. The block benches that load the front end with the VCO control devices and the DAC (gm_op, gm_transfer, noise, vco_noise, bias_start) instantiate ustov_vco and ustov_dac directly and run their schematics.

## Running a bench

```
make rtl layout
signoff sim signoff/ustov.toml power --corner tt --out build/work/power
```

`make rtl` builds build/rtl/ustov_cosim.vvp, which every whole-channel bench loads, and `make layout` draws the core that signoff extracts. Give each concurrent run its own folder with `--out`. The core's own bench runs with `signoff sim signoff/ustov_core.toml core_span --corner tt`.

## What each bench does

| Bench | Circuit | Stimulus | Figures |
|---|---|---|---|
| convert | whole channel | five DC levels from −90% to +90% FS, 54 µs each, each from its own reset | `step_uniformity` |
| linearity | whole channel | 10, 50 and 90% FS, 72 µs each, each from its own reset | `inl_pct_fs`, the worst of five window positions, and `gain_error_pct` |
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

Every whole-channel bench holds rst_n high for the first 20 ns and then low until 1 µs into each run, so that reset arrives as an edge, and fails unless four DAC cells sit on each side at the end of the first reset. The noise figures are estimates from .noise, because ngspice has no periodic noise analysis; they use the default sparse solver, since KLU breaks .noise.

Two record benches run outside CI, because their circuit time is too long for it: `make transfer` runs the whole channel at nine DC levels over ±90% FS at the three corners (mk/transfer.toml), and `make crossings` runs the shortest block benches at the crossings of the specification's ranges (mk/crossings.toml). benches/vco_tune.sp and benches/vco_start.sp are hand benches of one ring, run from a scratch folder with a corner file from benches/corners (design note of the VCO).

## CI time

Each figure below is the wall time of one run in the CI run of this landing (`.ci/run` on a clean clone, started 2026-12-25 at 06:36 UTC, 2,450 s in all on 8 cores), from its deck's start to its last output. Every run is one ngspice thread and signoff ran 8 at a time on 8 cores, so the wall time of a run is close to its CPU time; the first two minutes shared the machine with the last minutes of `make transfer` and of a second convert run.

| Bench | Circuit time | Runs | Seconds a run | Seconds in all | CPU s a µs |
|---|---|---|---|---|---|
| convert | 270 µs | tt, ss, ff | 793, 735, 788 | 2,317 | 2.7 to 2.9 |
| linearity | 216 µs | tt, ss, ff and 8 mismatch samples at tt | 560 to 640 | 6,535 | 2.6 to 3.0 |
| recovery | 388 µs | tt, ss, ff | 1,044, 996, 1,107 | 3,147 | 2.6 to 2.9 |
| wake | 325 µs | tt, ss, ff | 878, 825, 952 | 2,655 | 2.5 to 2.9 |
| power | 31 µs | tt | 217 | 217 | 7.0 |
| sleep | 30 µs | tt, ss, ff | 112, 109, 121 | 342 | 3.6 to 4.0 |
| bias_start | 80 µs | tt, ss, ff | 272, 271, 223 | 767 | 2.8 to 3.4 |
| span | 7 µs | tt, ss, ff | 58, 57, 58 | 172 | 8.2 |
| gm_op, gm_transfer, noise, vco_noise | operating point, DC sweep and .noise | tt, ss, ff | 1 to 10 | 60 | |
| core_span (core configuration) | 7 µs | tt, ss, ff | 14 to 16 | 46 | |
| gm_op, gm_transfer (crossings configuration) | operating point and DC sweep | tt and three crossings | 1 to 12 | 51 | |
| planted fault gm_drains_uncrossed, span | 7 µs | tt, ss, ff | | 70 (the check) | |

The runs add up to about 16,400 s, so 8 cores need at least about 2,050 s; the longest runs (recovery, about 1,100 s) end the sign-off of signoff/ustov.toml. The whole-channel benches run at 2.5 to 3.0 CPU s a microsecond of circuit time with the extracted core, four buffers and rings near 10 MHz, against the plan's budget of 2, and the CI run misses the specification's aim of 30 minutes. Short runs read higher because the operating point and the first microseconds after reset weigh more in them.
