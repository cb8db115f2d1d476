# Input pair leaves saturation at the fast corner

## Seen

`signoff sim signoff/ustov.toml gm_op --corner ff_1v98_85c` read `headroom_min_v = -0.0222`. The limit was the input device of the side whose pin sits at 0.1 V (`pair_p_margin_low_mid`), with its source at 0.714 V, ctln at 0.448 V and a Vdsat of 0.288 V. Typical and slow corners closed by 54 mV and 64 mV.

## Cause

The pfet_01v8_lvt pair had its wells tied to its sources. At 85 °C and fast process its Vsg falls to 0.55 V at 5 µA, so a pin at 0.1 V puts the source only 0.27 V above a control node near 0.45 V. A wider pair lowers Vsg further and makes this worse, while a narrower one squeezes the tail at ss_1v62_0c.

## Fix

The pair wells are tied to vdda. The body effect raises |Vt| by the well-to-source voltage, which is about 1.1 V at the fast corner with the pin low and only 0.2 V at the slow corner with the pin high, so the fast corner gains most of it. The chain now closes by 53 mV at tt, 64 mV at ss_1v62_0c and 36 mV at ff_1v98_85c (gm_op at each corner).

## At the fast, hot and low-supply crossing

`make crossings` (gm_op at ff_1v62_85c, 2026-12-25 06:20 UTC) read headroom_min_v = −0.0105, again on the input device of the side whose pin sits at 0.1 V (pair_p_margin_low_mid). That device had a Vsd of 0.119 V against a Vdsat of 0.130 V. At 1.62 V the well sits 0.36 V lower than at 1.98 V, so the body effect lifts |Vt| less and the low-pin source lands closer to its control node than at ff_1v98_85c.

## Fix at the crossing

The pair is now w=256 l=16 (W/L 16 instead of 32). The higher Vsg lifts the low-pin source at ff_1v62_85c by about 50 mV, of which about 37 mV goes into a larger Vdsat, so the device keeps 2 mV. The length keeps the gate area of the earlier w=256 l=8. The cost is at the slow corner, where the high-pin tail keeps 0.103 V instead of 0.139 V.

| Corner | headroom_min_v (V) | Smallest margin |
|---|---|---|
| ff_1v62_85c | 0.0021 | input device of the low-pin side |
| ff_1v98_0c | 0.0463 | DAC unit sink |
| ss_1v62_85c | 0.0573 | DAC unit sink |
| tt | 0.0532 | DAC unit sink |
| ss_1v62_0c | 0.0638 | DAC unit sink, the tail keeps 0.103 V |
| ff_1v98_85c | 0.0384 | DAC unit sink, the input device keeps 0.049 V |

The first four rows come from `signoff sim signoff/ustov_crossings.toml gm_op --corner CORNER` and the last two from `signoff sim signoff/ustov.toml gm_op --corner CORNER`. The margin at ff_1v62_85c is thin. A narrower pair would add to it, but W/L 8 took gm_hd3 at ss_1v62_0c to −73.42 dBc (Narrow input pair bends the transfer at the slow corner), so W/L 16 is where both ends still hold.
