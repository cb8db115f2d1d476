# The ctl admittance of the static ring does not give its capacitance

## Seen

Reading the capacitance on ctlp from an AC run of the VCO noise bench (a 1 A port on ctlp, C = Im(1/v(ctlp)) / ω) gave 0.830 pF at 100 kHz and 0.703 pF at 1 MHz at tt, but 0.466 pF at 1 MHz at ss_1v62_0c, and at ss_1v62_0c the reading was negative below 30 kHz (`signoff sim signoff/ustov.toml vco_noise --corner CORNER`, then the same deck with a swept `ac` by hand).

## Cause

At the static point the starving devices sit near triode, so ctl couples into the ring's stages, and the linearised ring's own loop adds a frequency-dependent admittance on ctl that a running ring does not have. At tt the slow branches behind the transconductor's pair add to it below about 200 kHz.

## Fix

The bench sums the capacitance from the operating point instead: the 13 control gates at a diode unit's capacitance, the input pair's drain, the eight DAC switches' drains and 20 fF of wire. That gives 0.683, 0.689 and 0.683 pF at tt, ss_1v62_0c and ff_1v98_85c.
