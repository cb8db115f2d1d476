# The model's rings ran without the channel's output wire loads

## Seen

The agreement bench read model_error_pct_fs = 2.72% FS at tt, against the 1% limit (`signoff sim signoff/ustov.toml agreement --corner tt --samples 0 --out build/sim_agreement`, before the fix). The middle level agreed to 0.01% FS, but the model's span between −0.4 V and +0.4 V was 4.94 codes against 4.65 on transistors.

Three scratch decks, cut from the agreement run folder at tt and not part of the project, first ruled out the transconductor's current into the drawn core, the rings' frequency law in the VCO transfer deck's own set-up, and the DAC cells' switching. A fourth ran the whole channel at 90% FS for 45 µs and measured the rings: 8.72 and 6.86 MHz, whose difference of 1.86 MHz is the code's 1.857 above mid-scale as the loop demands, but about 0.85 MHz below the 9.60 and 7.64 MHz that the model ran at the same level. At a control voltage of 0.546 V the channel's ring ran near 8.7 MHz, where the VCO transfer deck's ring ran near 9.7 MHz.

## Cause

The channel carries an estimated 3 fF of wire on each ring's output and quadrature tap outside the core (cw_vco_p, cw_quad_p and the same for n). benches/vco_transfer.sp took its loads from core_span, which has none there, so its rings ran about 10% faster at the same current. K scales g and d alike, but the code's gain depends on K through g / (1 + 2d), so the model's span came out 6% high.

## Fix

The VCO transfer deck now loads the ring outputs and taps with the channel's 3 fF. The agreement run that followed (`--out build/sim_agreement3`) read 0.32% FS, with spans of 4.685 and 4.650 codes.

On the way, the transconductor was moved into the drawn core for the model (failure note "The model's transconductor took its bias from schematic loads"). That change is right on its own, but it moved the model's span further from the transistors' until the ring loads were found.
