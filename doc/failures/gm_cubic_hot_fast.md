# Transconductor cubic too large at the fast corner

## Seen

`signoff sim signoff/ustov.toml gm_transfer --corner ff_1v98_85c` read `gm_hd3_dbc = -69.99` (c3/c1 = −0.0051, compressive) against the project's budget of −80 dBc. The same bench read −77.3 dBc at tt and −92.8 dBc at ss_1v62_0c. The transconductor then had a pair of w=32 l=8 with its wells on the sources and four tail units a side.

## Cause

At 85 °C the pair was strongly inverted (gm/I about 7 per volt), and the curvature of its Vsg against current compresses the differential current. Its low-pin side also ran close to triode, so widening the pair for more gm/I made the fast corner worse (w=96 gave −65.9 dBc and w=256 gave −59.5 dBc in a scratch copy of the bench). With the wells on vdda the pair stays out of triode, but with four tail units the cubic then settled near −0.0025 at ff for any pair width from 128 to 512 µm (scratch runs), and it fell only when the tail current rose against the same signal current (−0.0013 with five units). The VCO's native control device, which swings ctl about four times as far, later raised it to −0.0017 with five units. The fixed sinks added in the first repair ran near their own Vdsat when ctl swung low at ff and added another −0.0003 to c3/c1.

## Fix

The pair wells are on vdda, the pair is w=256 l=8, and each tail carries 5.5 tail units instead of 4. The extra 1.5 units are taken off each control node again by a resistor-degenerated NMOS sink (w=72 l=20 over 76 kΩ), so the VCOs see the same mid-scale current as before. The bench now reads −86.53 dBc at tt, −90.46 dBc at ss_1v62_0c and −80.91 dBc at ff_1v98_85c. Each attempt is listed in Front end, section Attempts.

## At the fast, hot and low-supply crossing

`make crossings` on 2026-12-25 (gm_transfer at ff_1v62_85c, 05:54 UTC) read gm_hd3_dbc = −77.67 against −80, while ff_1v98_0c read −83.67 and ss_1v62_85c −89.46. The fast devices at 85 °C and 1.62 V leave the pair and the fixed sinks the least Vds of any crossing, so the compressive cubic of the fast corner grows again.

## Cause at the crossing

A copy of the gm_transfer bench that also records each device's current and operating point, fitted the same way, splits the cubic at ff_1v62_85c (c3/c1 = −0.00209) into −0.00196 from the pair, −0.00011 from the fixed sinks and −0.00003 from the DAC cells. The pair's share comes from the input device on the low-pin side. At −90% FS its Vsd is 0.249 V against a Vdsat of 0.122 V, and its gds/gm rises from 0.0024 at mid-scale to 0.0094 there. Its drain is the VCO control node, whose voltage the VCO's control device sets from the current that Gm and the mid-scale point fix, and its source sits at the pin plus Vsg. At 1.98 V the well on vdda lifts |Vt| by about 65 mV more and the source by about 55 mV, the same device keeps 0.297 V, and c3/c1 is −0.00147.

## Attempts at the crossing

Every run below is `signoff sim` at ff_1v62_85c unless another corner is named. The runs marked scratch were made on a copy of the tree under build/, with the copy of gm_transfer described above, and for the self-cascode with a copy of gm_op that reads the drain-side device from its own source node.

| Attempt | Change | gm_hd3 at ff_1v62_85c (dBc) | Other figures | Result |
|---|---|---|---|---|
| 1 | as landed, pair w=256 l=8 (W/L 32) | −77.67 | gm_headroom −0.0105 V | missed |
| 2 | pair w=256 l=16 (W/L 16) | −78.07 | gm_headroom 0.0021 V, gm_hd3 −82.23 at ss_1v62_0c and −80.67 at ff_1v98_85c | kept, closes gm_headroom |
| 3 | self-cascode pair, a w=128 l=8 device on the source side of each w=256 l=8 device (scratch) | −80.35 | gm_hd3 −77.11 at ss_1v62_0c, the drain-side device 7.8 mV out of saturation at 150% FS, the source-side device in triode | not kept |
| 3b | the same with a w=64 l=8 source-side device (scratch) | −81.22 | gm_hd3 −69.89 at ss_1v62_0c, the slow tail keeps 0.044 V | not kept |
| 4 | attempt 2 with fixed sinks of w=144, or with their degeneration halved (scratch) | −78.20, −78.25 | the sinks' share falls from −0.00011 to −0.00008 and −0.00006 | not kept, too small to matter |

The sweeps behind attempts 2 and 3, all scratch:

| Change from attempt 1 | gm_hd3 at ff_1v62_85c (dBc) | Other figures |
|---|---|---|
| pair W/L 8 (w=128 l=16) | −78.02 | gm_headroom 0.0128 V, gm_hd3 −73.42 at ss_1v62_0c |
| pair W/L 16 (w=128 l=8) | −77.99 | gm_headroom 0.0015 V, gm_hd3 −82.23 at ss_1v62_0c |
| pair W/L 20 (w=160 l=8) | −77.94 | gm_headroom −0.0022 V, gm_hd3 −84.98 at ss_1v62_0c |
| pair W/L 24 (w=192 l=8) | −77.86 | gm_headroom −0.0053 V, gm_hd3 −87.32 at ss_1v62_0c |
| pair W/L 12 (w=192 l=16) with every vbp device doubled in width | −77.82 | gm_headroom 0.0046 V, gm_hd3 −82.87 at ss_1v62_0c |
| pair W/L 32 at l=1, 2, 4, 16 | −68.40, −72.46, −73.24, −77.75 | no gain above l=8 |
| pair pfet_01v8 or pfet_01v8_hvt, wells on vdda | about −31 | the sources rise by about 0.4 V and the tails leave saturation at every corner |
| pair pfet_01v8, wells on the sources | −35.71 | the same |
| one more tail unit a side, 18% more current, beyond the power limit (diagnostic) | −79.27 | |
| pair wells on a separate 1.98 V source, not possible on the chip (diagnostic) | −81.32 | gm_headroom 0.040 V |

## Why the crossing is out of reach

The cubic falls only when the low-pin device gains Vsd without gaining Vdsat, which takes a higher |Vt| of about 50 mV at ff_1v62_85c. The well on vdda is the only source of that lift on this chip, and it is weakest at 1.62 V. The kit's next PMOS flavours are about 0.4 V higher, which no corner can absorb. A narrower pair raises Vsg, but its Vdsat rises by about three quarters as much (w=64: the source 106 mV up, Vdsat 88 mV up), so the cubic stays where it was. The self-cascode cuts the drain effect and reaches −81.22 dBc, but it raises the source by its source-side device's drop, and the slow corner's high-pin tail cannot give that much. At ss_1v62_0c that tail already bends the transfer the other way (c3/c1 = +0.00124 with attempt 2). More tail current helps too little within the power margin of 0.82 µW. What is left lies outside the transconductor, such as a VCO control device that holds ctl lower (which the DAC's floor under ctl limits, design review R22), a supply above vdda for the pair's wells, or a separate linearizer. The row stays in signoff/ustov_crossings.toml and in signoff/pending with attempt 2's figure, −78.07 dBc. Its out_of_reach key names one record for each of attempts 1 to 3, under doc/attempts/.
