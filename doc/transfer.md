# Static transfer

The static transfer runs the whole channel, with the drawn core extracted, at nine DC levels from −90% to +90% FS, each level 72 µs from its own reset, and averages each level's code over five window positions. A cubic fit to the nine means gives the HD2 and HD3 that the transfer implies at −6 dBFS, and the end-point deviation of the means shows the bend that the specification's three-level linearity row cannot see. It takes about 650 µs of circuit time a corner, too long for CI, so it is a record:

```
make -j3 transfer
```

runs the three corners through mk/transfer.toml and writes build/transfer/CORNER.log. The plan's distortion table gives its budgets: end-point deviation of the level means at most 0.25% FS and HD3 at most −76 dBc at every corner.

## Results

One run of `make -j3 transfer`, started 2026-12-25 at 13:12 UTC and finished at 13:44 UTC, with the input pair at w=256 l=16 and the drawn core extracted, the design of the CI run of 12:15 UTC. Each corner's figures are in build/transfer/CORNER/spec/transfer/CORNER/post.log of that run.

| Level (% FS) | tt | ss_1v62_0c | ff_1v98_85c |
|---|---|---|---|
| −90 | 1.8993 | 2.2176 | 1.5897 |
| −67.5 | 2.4228 | 2.6713 | 2.2022 |
| −45 | 2.9632 | 3.1199 | 2.7801 |
| −22.5 | 3.4860 | 3.5603 | 3.3882 |
| 0 | 4.0000 | 3.9963 | 3.9772 |
| +22.5 | 4.5213 | 4.4522 | 4.6118 |
| +45 | 5.0434 | 4.8956 | 5.1831 |
| +67.5 | 5.5669 | 5.3338 | 5.7676 |
| +90 | 6.0963 | 5.7787 | 6.3853 |

| Figure | tt | ss_1v62_0c | ff_1v98_85c | Budget |
|---|---|---|---|---|
| span (codes over ±FS) | 4.6634 | 3.9567 | 5.3284 | |
| end-point deviation of the level means (% FS) | 0.3153 | 0.3020 | 0.4657 | ≤ 0.25 |
| worst single window (% FS) | 0.5519 | 0.5807 | 0.7072 | |
| c3/c1 | 0.012491 | 0.003942 | −0.001938 | |
| HD2 (dBc) | −61.29 | −60.99 | −69.81 | |
| HD3 (dBc) | −62.17 | −72.18 | −78.33 | ≤ −76 |

Both budgets are missed at tt and ss_1v62_0c, and the deviation at ff_1v98_85c, where HD3 meets its budget. The record cannot tell a bend of the transfer from the window's quantization floor. Its five window positions overlap, so each level mean is close to one window, whose floor is 0.25 to 0.32% FS at these K (loop model note). An error of that size at one level of nine already reads as an HD2 near −60 dBc, and an odd pattern of such errors as an HD3 between −62 and −78 dBc, which is what the table shows. The transconductor alone, which the gm_transfer bench reads without the loop, gives −80.67 dBc or better at the three corners (CI run of 12:15 UTC), and the VCO pair and DAC are reduced by the loop's 1 + 2d. The model's SNDR record, which averages over 2^17 samples instead of one window, reads HD3 directly (Real-number model, section Results). To resolve −76 dBc this record needs level means over many more windows, that is several hundred microseconds a level, or a phase-averaged mean of several resets a level; neither was run.

The earlier run of 05:58 UTC, with the pair at w=256 l=8, read end-point deviations of 0.479, 0.315 and 0.538% FS and HD3 of −67.92, −73.81 and −68.20 dBc at tt, ss_1v62_0c and ff_1v98_85c. The level means moved by up to 0.027 codes between the two runs (0.50% FS, at mid-scale at ff_1v98_85c), which is the size of the window's floor rather than of the pair's change.
