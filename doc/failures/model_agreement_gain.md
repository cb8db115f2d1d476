# The model's span is about 6% above the transistors'

## Seen

`signoff sim signoff/ustov.toml agreement --corner tt --samples 0 --out build/sim_agreement` reads model_error_pct_fs above the 1% limit (Results in the Real-number model notes). The middle level agrees to about 0.1% FS, while the model's span between −0.4 V and +0.4 V is 4.94 codes against 4.65 on transistors, so the 10% and 90% FS levels lie about 2.5% FS apart in opposite directions. The model's level codes follow y − 4 = K i_diff / (1 + 2 K i_unit) with the block benches' numbers, so the error sits in one of the blocks as the closed loop uses it, not in the loop.

## Cause

Not found. Three scratch decks, cut from the agreement run folder at tt and not part of the project, each ruled out one block as the block benches measure it:

- The transconductor driving the drawn core, pins at ±FS: each side's current and the differential gain (2.37 µA) match gm_core_transfer.
- The same deck's rings: 11.39 MHz at 5.50 µA and 6.10 MHz at 3.13 µA, against 11.29 and 6.11 MHz from the model's fit, inside the transient's resolution.
- One DAC cell switched between the sides at 2 MHz, the rings fed from PMOS mirrors: the rings' mean frequencies moved by under 0.03 MHz from the mean of the two static states, far less than the change that the closed loop implies.

The transistor codes would follow if the cells acted about 11% stronger in the closed loop than held still, or the signal current were that much weaker. Neither has been found in a block alone.

## Fix

None yet. The model_agreement row stays pending with its figure.
