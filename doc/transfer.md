# Static transfer

The static transfer runs the whole channel, with the drawn core extracted, at nine DC levels from −90% to +90% FS, each level 72 µs from its own reset, and averages each level's code over five window positions. A cubic fit to the nine means gives the HD2 and HD3 that the transfer implies at −6 dBFS, and the end-point deviation of the means shows the bend that the specification's three-level linearity row cannot see. It takes about 650 µs of circuit time a corner, too long for CI, so it is a record:

```
make -j3 transfer
```

runs the three corners through mk/transfer.toml and writes build/transfer/CORNER.log. The plan's distortion table gives its budgets: end-point deviation of the level means at most 0.25% FS and HD3 at most −76 dBc at every corner.

## Results

One run of `make -j3 transfer`, started 2026-12-25 at 05:58 UTC and finished at 06:37 UTC, with the input pair at w=256 l=8. It was not run again after the pair went to w=256 l=16, which moved gm_hd3 from −91.39 to −82.23 dBc at ss_1v62_0c and by less than 0.2 dB at tt and ff_1v98_85c (Front end, section Attempts).

| Level (% FS) | tt | ss_1v62_0c | ff_1v98_85c |
|---|---|---|---|
| −90 | 1.8838 | 2.2110 | 1.5721 |
| −67.5 | 2.4169 | 2.6625 | 2.1838 |
| −45 | 2.9434 | 3.1110 | 2.7699 |
| −22.5 | 3.4721 | 3.5588 | 3.4015 |
| 0 | 4.0022 | 4.0096 | 4.0037 |
| +22.5 | 4.5287 | 4.4471 | 4.5875 |
| +45 | 5.0684 | 4.8926 | 5.2191 |
| +67.5 | 5.5735 | 5.3434 | 5.7912 |
| +90 | 6.1000 | 5.7831 | 6.3963 |

| Figure | tt | ss_1v62_0c | ff_1v98_85c | Budget |
|---|---|---|---|---|
| span (codes over ±FS) | 4.685 | 3.969 | 5.360 | |
| end-point deviation of the level means (% FS) | 0.479 | 0.315 | 0.538 | ≤ 0.25 |
| worst single window (% FS) | 0.628 | 0.417 | 0.875 | |
| c3/c1 | −0.00642 | +0.00327 | −0.00622 | |
| HD2 (dBc) | −56.33 | −58.43 | −55.36 | |
| HD3 (dBc) | −67.92 | −73.81 | −68.20 | ≤ −76 |

Both budgets are missed at every corner. The record cannot tell a bend of the transfer from the window's quantization floor. Its five window positions overlap, so each level mean is close to one window, whose floor is 0.25 to 0.32% FS at these K (loop model note). An error of that size at one level of nine already reads as an HD2 near −56 dBc, and an odd pattern of such errors as an HD3 near −68 dBc, which is what the table shows. The transconductor alone, which the gm_transfer bench reads without the loop, gives −80.8 dBc or better at the three corners, and the VCO pair and DAC are reduced by the loop's 1 + 2d. To resolve −76 dBc this record needs level means over many more windows, that is several hundred microseconds a level, or a phase-averaged mean of several resets a level; neither was run.
