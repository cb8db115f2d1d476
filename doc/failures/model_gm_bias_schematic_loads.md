# The model's transconductor took its bias from schematic loads

## Seen

The first agreement run (`signoff sim signoff/ustov.toml agreement --corner tt --samples 0 --out build/sim_agreement`) read 1.74% FS against the 1% limit. A scratch deck of the transconductor, the bias, the four buffers and the drawn core, with the pins at ±FS, showed 7.26 µA in each tail where gm_transfer shows 6.59 µA. The same deck with the schematic DAC and VCOs in place of the drawn core gave 6.59 µA again.

## Cause

gm_transfer loads the transconductor with the schematic ustov_dac and ustov_vco, so the bias runs from the schematic DAC reference units. In the channel the reference units are those of the drawn core, whose long sinks are drawn as pairs of w=0.75 halves, and the bias then sets the tails about 10% higher. The transconductor's common-mode current into each control node is 5.33 µA in the channel against 4.83 µA in gm_transfer, while its differential gain moves by under 1%. The cause inside the bias was not traced further.

## Fix

The model takes the transconductor from benches/gm_core_transfer.sp, the same sweep with the drawn core as its load and its bias, reading each side's current from the transconductor's own devices. gm_transfer and its row are unchanged. The other block benches that run the front end on the schematic DAC (gm_op, noise, vco_noise, bias_start) run the bias at the lower current too, which this change does not touch.

This alone did not close the agreement row; the missing ring output loads did (failure note "The model's rings ran without the channel's output wire loads").
