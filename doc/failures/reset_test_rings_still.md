# The first reset test passed with both rings standing still

## Seen

The first run of the reset test (`bash scripts/rtl_bench.sh reset` on 2026-12-25, between 12:16 and 12:20 UTC) read `unknown_outputs = 0`, but 40 samples after the release at +50% FS the channel showed code 4 with valid low, and valid rose only once the rings had been stopped and started again near the end of the test.

## Cause

A fault of the test. Its power enable was declared high from time 0, and a variable initialised in its declaration makes no event in Icarus, so the ring models, which start on a change of their enable, never started. Both rings stood still, every sample was a stalled one, and the test checked a loop that never ran.

## Fix

The rings are started at 1 ns, before the reset edge, as in the logic bench. The test also counts the samples whose code is known and off mid-scale, since a loop with still rings reads code 4, and stops with an error, and no figure, when it made fewer than 1,000 output checks or saw fewer than 50 such samples. The finished test sees 121, and the same test with the rings never started sees 2 and stops. Valid is not used for this count, because the test must still give a figure when valid itself is the output left unknown.
