# The output buffers make the ring's quadrants uneven

## Seen

A scratch transient of the extracted core with its bias and four buffers, cut from the folder of `signoff sim signoff/ustov_core.toml core_span --corner ff_1v98_85c --out build/runs/core_ff` and run for 5 µs with both control currents at 4.8 µA and the DAC at mid code, gave a duty cycle of 0.319 on the buffered output ph and 0.397 on the buffered tap qd, with qd rising 0.264 cycle after ph. The four quadrants then span 0.264, 0.055, 0.342 and 0.339 of a cycle instead of the model's 2/7, 3/14, 2/7 and 3/14. With the +FS current (10.9 MHz) the ph fall came 0.0006 cycle before the qd rise, so the second quadrant closed altogether. At tt the same deck gave a duty cycle of 0.407 and quadrants of 0.274, 0.134, 0.330 and 0.262.

## Cause

The ring itself is close to even (duty cycle 0.512 at tt and 0.550 at ff_1v98_85c on its raw output), so the unevenness comes from the buffers, which delay a rising edge more than a falling one: by 13.9 ns at tt and 29.7 ns at ff_1v98_85c at mid code.

## Fix

None in the loop logic. When the second quadrant closes, the count steps by three quadrants and back by one within 0.0006 cycle, so a sample there is still off by one quadrant at most. In the loop model the measured timing alone does not raise the window floor or the recovery wander past their ideal-ring values (loop model note, Drawn ring in the model). A buffer whose rise and fall delays match would restore the even quadrants. That change lies in the buffer block and has not been tried.
