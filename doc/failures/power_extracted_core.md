# Analog power passed 40 µW on the extracted core

## Seen

The first power run with the drawn seven-unit core, `signoff sim signoff/ustov.toml power --corner tt` on 2026-12-25 at 05:27 UTC, read analog_power_uw = 41.134 (21.85 µA on vdda and 1.00 µA into the iref pin), against the specification's 40 µW.

## Cause

The transconductor had taken 5.5 tail units a side for its cubic term, which left 2.7 µW of margin. The seven-unit ring, retuned for the drawn core's ring wiring, runs each fall at a seventh of the control current instead of an eighth and near 10 MHz at mid-scale, so the rings and buffers drew more. The bias mirror's PMOS branch still ran five DAC units (1.25 µA) into a whole tail unit.

## Fix

The PMOS branch runs two DAC units (0.5 µA) into 0.4 of a tail unit (w=40 l=20). vbp keeps the tails' current density, so the tails, the buffers and the wake boost see the same gate voltage. The same command at 05:33 UTC read 39.177 µW, and the benches that the branch can move held: bias_start 9.81 µs at ss_1v62_0c, input_noise 28.64 µVrms at ss_1v62_0c, gm_hd3 −80.76 dBc and gm_headroom 0.0354 V at ff_1v98_85c.
