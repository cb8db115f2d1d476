# Narrow input pair bends the transfer at the slow corner

## Seen

With the pair at W/L 8 (w=128 l=16) to close the headroom at ff_1v62_85c, a copy of the gm_transfer bench on a copy of the tree under build/ (`signoff sim signoff/ustov.toml decomp --corner ss_1v62_0c`, fitted as benches/transfer.py fits) read c3/c1 = +0.00342, about −73.4 dBc of HD3 against the −80 dBc of the project's gm_hd3 row. The tails alone gave +0.00463 of it. A self-cascode pair, with a w=64 l=8 device on the source side of each w=256 l=8 device, read −69.89 dBc at the same corner, and the same with a w=128 l=8 source-side device read −77.11 dBc.

## Cause

Each of these raises the pair's source by some 80 to 95 mV. At ss_1v62_0c the tail of the side whose pin is high then keeps 0.061 V (W/L 8) or 0.044 V (w=64 self-cascode) beyond its Vdsat at 150% FS, and over ±90% FS it loses output resistance, so the differential current expands. This is the slow corner's side of the same headroom chain that the fast corner squeezes at the low pin.

## Fix

The pair is w=256 l=16 (W/L 16). It keeps the high-pin tail 0.103 V at ss_1v62_0c and gives `gm_hd3_dbc = -82.227` there (`signoff sim signoff/ustov.toml gm_transfer --corner ss_1v62_0c`), while the low-pin device at ff_1v62_85c stays 2 mV inside saturation. The self-cascode was not kept.
