# The native device model stops at lengths near 25 µm

## Seen

An operating point of an nfet_05v0_nvt diode of w=1 l=25 (scratch deck in build/work/vco, `ngspice -b`, tt and ss_1v62_0c) aborted with "Fatal: pdits = -2.40727e-10 is negative" in the kit's model bin 11. The same device ran at ff_1v98_85c, and w=1.01 to w=2 at l=25 failed the same way at tt.

## Cause

The binned value of pdits in the kit's native model turns negative near the top of the 8 µm to 25.25 µm length bin, and BSIM4's parameter check rejects it. The fast corner's parameters keep it positive.

## Fix

The control units use l=20, where the model runs at every corner. Do not lengthen the native units beyond about 24 µm without running the operating point at tt and ss_1v62_0c first.
