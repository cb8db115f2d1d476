# Wake misses at the fast corner on the idle pattern of the settled code

## Seen

`signoff run` of signoff/ustov.toml in the clean-clone CI run of 2026-12-25 (started 10:01 UTC) read wake_us = 188.53 at ff_1v98_85c against the specification's 100 µs, while tt and ss_1v62_0c read 55.53. The reference run settled at 5.3421, and the waking run's sliding 32-sample average left the 0.5% band (±0.0267 of a code) again and again until 188.53 µs after the release. The earlier CI run, with the input pair at w=256 l=8 and the same reference within 0.002 of a code, had read 74.53 µs.

## Cause

The same idle pattern as in the recovery bench at this corner (Recovery never settles at the fast corner on the drawn core, section Analysis). The mean code at +50% FS sits about 0.01 above 5 1/3, the 5, 5, 6 pattern gains one code about every 96 samples, and the window's average swings by up to 0.037 of a code about its mean with no overdrive and no sleep at all. Whether a record settles within the limit then depends on where that slow swing stands when the run starts, which the VCO phases set, so the figure jumps between corners and between runs whose start phases differ.

## Fix

None. The attempts on the idle pattern (the drawn ring's timing and a mismatched pair in the loop model, dither in the pseudo-DCO, the steady-state run at ff_1v98_85c) are recorded in the recovery note and apply to this row unchanged, because the miss lies in the settled run and not in the wake. The only attempt run on the wake bench itself is the dither below. The row stands in signoff/pending with this figure.

The one-bit dither tried on transistors for the recovery row (recovery note, Attempt 4) made the wake run at ff_1v98_85c worse: its average never came back into the band within the 200 µs record.
