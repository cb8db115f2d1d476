# The VCO transfer deck gave too few edges at the slow corner

## Seen

The first sndr run at ss_1v62_0c (`signoff sim signoff/ustov.toml sndr --corner ss_1v62_0c --samples 0 --out build/sim_sndr_ss`) stopped with "4 rising edges between 1.05 and 2.40 us, 5 needed". At tt the same deck ran, but the two rings at the middle level read 7.444 and 7.536 MHz at the same control current, 1.2% apart.

## Cause

Each level lasted 1.6 µs, and the ring at −1.5 FS runs near 3 MHz at ss, so the window after settling held only four rising edges. The period of the simulated ring also moves by about 3% from one cycle to the next with the transient's time step, so a frequency taken from the first and last edge of a short window carries a few tenths of a percent of error.

## Fix

Each level now lasts 2.4 µs, with a 2.15 µs window after 0.25 µs of settling, and the frequency is the slope of a line fitted through every edge time in the window. The cubic fit over five levels smooths what is left. The deck takes 12.8 µs of circuit time, about 25 CPU seconds.
