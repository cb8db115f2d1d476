# The first floorplan loaded the rings with long straps

## Seen

In the first floorplan the 13 control units of each ring lay flat in one row 300 µm wide, the pull-ups and pull-downs had rows of their own, and the stages stood in ring order. `signoff run` on the core's trial configuration gave no core_span figure at ff_1v98_85c: the −FS ring's output fell only to 0.56 V, so its buffer missed edges and the bench found no 19th rise. The extracted netlist held up to 30 fF on the starving sources (xvcop_s1) and 10 to 17 fF on the ring nodes, against the schematic's 4.5 fF estimate. With the control units on end but the rows unchanged, the project's row core_span_loop_range read 2.47 MHz at ss_1v62_0c against its floor of 3 MHz. The VCO's sizes changed between these runs, so the figures compare layouts only roughly.

## Cause

Each starving source ran from its inverter near the axis to a unit up to 150 µm away, and every ring node reached three rows and the far end of the ring, so most of its charge was wire.

## Fix

The control units stand on end, each starving unit below its own inverter, with the diode units on both sides. Each stage's pull-up and pull-down sit side by side in one row, in folded order (1, 7, 2, 6, 3, 5, 4), so ring neighbours are at most two stages apart. The dummy loads sit in a flipped row above, so a ring node reaches both rows from one channel, and the sleep pull-down sits beside stage 1. The straps of a channel are packed into shared lanes and the supplies take the far lanes, which keeps the stubs and spines short. Each ring node now carries 6.6 to 8.9 fF and each starving source about 3 fF, and core_span passes at all three corners (Drawn core, Results).
