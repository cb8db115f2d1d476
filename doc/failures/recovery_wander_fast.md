# Recovery never settles at the fast corner on the drawn core

## Seen

`signoff sim signoff/ustov.toml recovery --corner ff_1v98_85c` on 2026-12-25 at 05:57 UTC, with the drawn seven-unit core extracted, read recovery_samples = 201 against the specification's 100. The reference run from reset settled at 5.3443 (span 5.377 codes, band ±0.0269). After the switch to +50% FS the sliding 32-sample average came inside the band within two windows, then wandered between 5.301 and 5.371 over the rest of the record, up to 0.8% of the span below the reference, so the bench counted to the end of the record. The overdrive codes held (7.500 and 0.000).

## Cause

Not found yet. The loop model, with the ring's duty cycle at one half and its tap at 4/14 of a cycle, shows at most 0.26% FS of wander at this corner's K (+37%) and recovers within 36 samples. The drawn ring's rising edges are unstarved and take a few nanoseconds, so nearly all of its delay is in the falls. Its output's duty cycle and its tap's place in the cycle then differ from the model's, and the quadrants are uneven, which is the first suspect for a slower and larger idle pattern of the averaged code.

## Fix

None yet; the row stands in signoff/pending with this figure. The next steps are to measure the duty cycle and the tap's lag of the drawn ring at ff_1v98_85c, put them into the loop model, and if they explain the wander, even out the quadrants (a tap that sits a quarter cycle from the output in time rather than in stages, or partly starved pull-ups).
