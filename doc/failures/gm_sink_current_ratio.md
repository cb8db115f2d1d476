# Fixed sinks took more than their tail units

## Seen

`signoff sim signoff/ustov.toml gm_op --corner tt` printed `sink_p_ua_mid = 1.38911` for a sink meant to take one tail unit (1.22 µA), so each VCO saw 3.72 µA at mid-scale instead of 3.9 µA.

## Cause

The sink bias ran at a quarter scale from a quarter-width copy of a tail unit. That copy sits with about 1.2 V across it, where the tail units have 0.7 V, so channel-length modulation gave it more than a quarter of a unit, and the quarter-width NMOS diode below it (w=1) differed from the sink by its narrow-width threshold.

## Fix

The bias diode is now a quarter of the sink at a width where narrow-width effects are small (w=18 against w=72), and the PMOS copy is trimmed to 0.365 of a tail unit. Each sink takes 1.83 µA at tt, 1.80 µA at ss_1v62_0c and 1.86 µA at ff_1v98_85c against 1.5 tail units of 1.88 µA, and the VCOs see 3.9, 3.8 and 4.0 µA at mid-scale (gm_op at each corner).
