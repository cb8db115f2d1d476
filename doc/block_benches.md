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
