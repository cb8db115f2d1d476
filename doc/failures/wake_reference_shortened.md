# Wake bench gave no figure at ff with a shorter reference run

## Seen

`signoff sim signoff/ustov.toml wake --corner ff_1v98_85c`, with the reference run cut from 115 µs to 85 µs (68 valid codes, 33 windows) and sleep moved to 85 to 95 µs, ended with `settle_index: record ends -0.0293 from the reference, outside +-0.0268`. The reference read 5.3418 and the band was ±0.0268 codes, so the wake row read "not measured". The same deck at tt read wake_us = 55.53, as in the CI run.

## Cause

At the fast corner the averaged code at +50% FS wanders by about as much as the 0.5% band (failure note "Recovery never settles at the fast corner on the drawn core"). A reference of 33 windows, taken from other start phases, sits elsewhere in that wander than the CI run's reference of 63 windows, and the waking run's last window fell just outside the band around it. Which of the two changes moved it was not run apart.

## Fix

The wake deck is back at its reference run of 115 µs, sleep from 115 to 125 µs and 325 µs in all, as in the CI run. Its record cannot be cut until the wander at ff_1v98_85c is mended.
