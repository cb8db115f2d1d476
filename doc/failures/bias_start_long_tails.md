# Bias start-up too slow with the longer tail units

## Seen

`signoff sim signoff/ustov.toml bias_start --corner ss_1v62_0c` read `bias_start_us = 23.533` against 20, with vbp the last line to settle (`vbp_settle_us = 23.533`, vbn 17.08 µs). It had read 8.47 µs before the tail units went from w=60 l=12 to w=100 l=20.

## Cause

The eleven tail units, the bias diode, the boost sense and the sink bias together carry about 2.8 times the gate area on vbp, and the wake boost (xbk, about 3.5 µA) then took most of the budget just to slew vbp down from vdda.

## Fix

The boost sink is three times wider (w=12 l=4, about 10 µA) with a switch wide enough to pass it. The bench now reads 9.98 µs at ss_1v62_0c. The same bench on a copy of the tree with the boost switch held off reads 65.44 µs at ss_1v62_0c, so the boost is what holds the margin.
