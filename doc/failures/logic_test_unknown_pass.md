# The logic test passed on unknown states

## Seen

In the first runs of the new logic test (`make test-rtl`, 2026-12-25 02:50 UTC) the readout sampled on ring edges passed at 8 MHz while it reported no sample reading either the count before the edge or the one after it. The reset check of the whole channel also passed, although its outputs were already known before the reset edge that it meant to test.

## Cause

Two faults of the test itself. The readout's counters were never reset, because their reset was low from time 0 and made no edge, so every count read unknown. The checks compared with `!=`, which is unknown and so false when an operand holds x, and no miss was counted. In the whole-channel part, rst_n was also low from time 0, and Icarus propagated it through the port as a falling edge at time 0, which reset the logic there. The cosimulation shim gives no such edge.

## Fix

Every check of a logic output uses `!==` or `===`, so an unknown value counts as a miss. The readout part raises its reset and lowers it again before it starts. The whole channel now holds rst_n high from time 0, so every flop stays unknown until the reset edge at 20.5 ns, and the test first checks that the outputs are unknown before that edge. With these fixes a mutated logic is caught in each case tried: a decoder that ignores the falling count, a reset released on the rising edge, an inverted tap, a lost DCO remainder, a wrapping error register, a stall rule of two whole cycles, a valid that never drops and a DAC reset state of five cells.
