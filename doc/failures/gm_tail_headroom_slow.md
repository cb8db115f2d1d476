# Transconductor tail leaves saturation at the slow corner

## Seen

The gm operating-point bench at ss_1v62_0c, with one input pin at 0.7 V, read 72 mV across the tail of that side against a Vdsat of 107 mV. The tail current fell from 4.67 µA at mid-scale to 3.73 µA, and `headroom_closes` read 0. The fast corner closed by 26 mV.

## Cause

The pfet_01v8_lvt input device (w=12 l=8) runs in moderate to strong inversion, not in weak inversion. Its Vsg is about 0.85 V at 4.8 µA and tt, so the source sits near 1.55 V with the pin at 0.7 V at ss_1v62_0c, leaving too little of the 1.62 V supply for the tail. At ff_1v98_85c the low-pin side limits instead, because the input device's source sits only 0.44 V above the control node.

## Fix

The input pair was then made w=256 l=8 with its wells on vdda, and later w=256 l=16 (Transconductor operating point). The wider pair lowers Vsg at ss_1v62_0c, and the body effect gives the fast corner back the Vsg it loses there (Input pair leaves saturation at the fast corner). With the w=256 l=8 pair and its pin at 0.7 V the slow corner's tail kept 0.221 V across it against a Vdsat of 0.082 V, a margin of 0.138 V (0.103 V with l=16), and `headroom_min_v` reads 0.0638 V at ss_1v62_0c (`signoff sim signoff/ustov.toml gm_op --corner ss_1v62_0c`), where the DAC unit sink now sets it. The figures at every corner are in Transconductor operating point.
