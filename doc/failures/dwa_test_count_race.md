# The DWA cases failed on a correct pointer

## Seen

The first run of the DWA cases of the logic bench (2026-12-25, between 12:16 and 12:20 UTC) failed 257 of 291 loads of the pointer on its own, with selections such as eight cells for a count of 7, while the same checks passed on the whole channel and on both channels of the shared sequence generator.

## Cause

A fault of the test. It changed the count 15 ns after each rising clock edge, and the monitor reads the count at the falling edge, 31.25 ns after the rising one, to check the selection that the rising edge loaded. So the monitor compared each selection with the next count. In the loop the code is steady for a whole sample around each load, so the race could not appear there.

## Fix

The count now changes 40 ns after the rising edge, after the monitor has checked the last load and before the register samples the next one. The run length was raised from 400 to 1,000 cycles at the same time, because 400 left one pair of start cell and count unloaded.
