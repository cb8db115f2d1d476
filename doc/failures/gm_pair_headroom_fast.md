# Input pair leaves saturation at the fast corner

## Seen

`signoff sim signoff/ustov.toml gm_op --corner ff_1v98_85c` read `headroom_min_v = -0.0222`. The limit was the input device of the side whose pin sits at 0.1 V (`pair_p_margin_low_mid`), with its source at 0.714 V, ctln at 0.448 V and a Vdsat of 0.288 V. Typical and slow corners closed by 54 mV and 64 mV.

## Cause

The pfet_01v8_lvt pair had its wells tied to its sources. At 85 °C and fast process its Vsg falls to 0.55 V at 5 µA, so a pin at 0.1 V puts the source only 0.27 V above a control node near 0.45 V. A wider pair lowers Vsg further and makes this worse, while a narrower one squeezes the tail at ss_1v62_0c.

## Fix

The pair wells are tied to vdda. The body effect raises |Vt| by the well-to-source voltage, which is about 1.1 V at the fast corner with the pin low and only 0.2 V at the slow corner with the pin high, so the fast corner gains most of it. The chain now closes by 53 mV at tt, 64 mV at ss_1v62_0c and 36 mV at ff_1v98_85c (gm_op at each corner).

## At the fast, hot and low-supply crossing

`make crossings` (gm_op at ff_1v62_85c, 2026-12-25 06:20 UTC) read headroom_min_v = −0.0105, again on the input device of the side whose pin sits at 0.1 V (pair_p_margin_low_mid). At 1.62 V the tail's gate line sits lower, which leaves the fast pair even less room above its control node than at 1.98 V. Nothing is mended yet: the case is a row of signoff/ustov_crossings.toml and stands in signoff/pending with this figure.
