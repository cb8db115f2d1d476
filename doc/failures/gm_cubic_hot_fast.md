# Transconductor cubic too large at the fast corner

## Seen

`signoff sim signoff/ustov.toml gm_transfer --corner ff_1v98_85c` read `gm_hd3_dbc = -69.99` (c3/c1 = −0.0051, compressive) against the project's budget of −80 dBc. The same bench read −77.3 dBc at tt and −92.8 dBc at ss_1v62_0c. The transconductor then had a pair of w=32 l=8 with its wells on the sources and four tail units a side.

## Cause

At 85 °C the pair was strongly inverted (gm/I about 7 per volt), and the curvature of its Vsg against current compresses the differential current. Its low-pin side also ran close to triode, so widening the pair for more gm/I made the fast corner worse (w=96 gave −65.9 dBc and w=256 gave −59.5 dBc in a scratch copy of the bench). With the wells on vdda the pair stays out of triode, but with four tail units the cubic then settled near −0.0025 at ff for any pair width from 128 to 512 µm (scratch runs), and it fell only when the tail current rose against the same signal current (−0.0013 with five units). The VCO's native control device, which swings ctl about four times as far, later raised it to −0.0017 with five units. The fixed sinks added in the first repair ran near their own Vdsat when ctl swung low at ff and added another −0.0003 to c3/c1.

## Fix

The pair wells are on vdda, the pair is w=256 l=8, and each tail carries 5.5 tail units instead of 4. The extra 1.5 units are taken off each control node again by a resistor-degenerated NMOS sink (w=72 l=20 over 76 kΩ), so the VCOs see the same mid-scale current as before. The bench now reads −86.53 dBc at tt, −90.46 dBc at ss_1v62_0c and −80.91 dBc at ff_1v98_85c. Each attempt is listed in Front end, section Attempts.

## At the fast, hot and low-supply crossing

`make crossings` on 2026-12-25 (gm_transfer at ff_1v62_85c, 05:54 UTC) read gm_hd3_dbc = −77.67 against −80, while ff_1v98_0c read −83.67 and ss_1v62_85c −89.46. The fast devices at 85 °C and 1.62 V leave the pair and the fixed sinks the least Vds of any crossing, so the compressive cubic of the fast corner grows again. Nothing is mended yet: the case is a row of signoff/ustov_crossings.toml, which runs gm_transfer and gm_op at the crossings in CI, and it stands in signoff/pending with this figure.
