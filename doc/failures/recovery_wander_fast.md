# Recovery never settles at the fast corner on the drawn core

## Seen

`signoff sim signoff/ustov.toml recovery --corner ff_1v98_85c` on 2026-12-25 at 05:57 UTC, with the drawn seven-unit core extracted, read recovery_samples = 201 against the specification's 100. The reference run from reset settled at 5.3443 (span 5.377 codes, band ±0.0269). After the switch to +50% FS the sliding 32-sample average came inside the band within two windows, then wandered between 5.301 and 5.371 over the rest of the record, up to 0.8% of the span below the reference, so the bench counted to the end of the record. The overdrive codes held (7.500 and 0.000).

## Cause

Not found yet. The loop model, with the ring's duty cycle at one half and its tap at 4/14 of a cycle, shows at most 0.26% FS of wander at K +37%, this corner's K by the span bench of that time (+13.1% on the present bench), and recovers within 36 samples. The drawn ring's rising edges are unstarved and take a few nanoseconds, so nearly all of its delay is in the falls. Its output's duty cycle and its tap's place in the cycle then differ from the model's, and the quadrants are uneven, which is the first suspect for a slower and larger idle pattern of the averaged code.

## Attempt 1: longer records and the band on the measured span

The figure under Seen is the first attempt, on the bench whose record is twice the limit long and whose band comes from the span measured in its own reference run (design review R18). The next steps then planned were to measure the duty cycle and the tap's lag of the drawn ring at ff_1v98_85c, put them into the loop model, and if they explained the wander, even out the quadrants (a tap that sits a quarter cycle from the output in time rather than in stages, or partly starved pull-ups).

## Attempt 2: the drawn ring's duty cycle and tap lag in the loop model

What: the duty cycles and tap lag of the drawn ring, measured on the extracted core at ff_1v98_85c at mid code (ph duty 0.319, qd rising 0.264 cycle after ph, qd duty 0.397, failure note "The output buffers make the ring's quadrants uneven"), were put into the loop model. Further runs added a mid-scale frequency with the drawn ring's quarter-cycle fraction, the drawn DAC strength (1.18 times the model's cell) and pair offsets of 0 and ±0.1 MHz, 40 start phases each (loop model note, Drawn ring and pair mismatch).

Why: the uneven quadrants were the first suspect for a slower and larger wander of the averaged code.

Figure: recovery at most 36 samples and wander at most 0.282% of the span (`python3 model/loop_sweep.py --mode recovery --k 36.8 --poles 4 --workers 1 --offset -1.421 -1.421 --dac-scale 1.18 --timing-p 0.3192 0.2645 0.3966 --timing-n 0.3203 0.2643 0.3964 --pair-offsets -0.1 0 0.1`, 2026-12-25 08:46 UTC), against 201 samples and 0.8% on transistors. The transistor record (recovery at ff_1v98_85c) and the model's show codes of the same texture, mostly 5 and 6 with single 4s and 7s, but the transistor's sliding average drifts slowly, over 60 to 100 samples, between 5.298 and 5.371.

Verdict: the timing does not explain the wander. A slow drift of that period points to memory in the analog path that the loop does not shape, such as a bias or control node that follows the code pattern, which the model does not hold.

## Attempt 3: dither from the sequence generator

What: the two-bit dither of the linearity note's Attempt 3 on a scratch copy of the logic, in the last run of Attempt 2.

Why: a dither would break up a locked idle pattern if one caused the drift.

Figure: recovery at most 36 samples and wander at most 0.358% of the span, against 35 samples and 0.282% for the present logic in the same run.

Verdict: dropped, and nothing was built into the logic.

## Analysis: the settled run wanders as far without an overdrive

What: a scratch copy of the recovery deck at ff_1v98_85c (cut from the run folder of `signoff sim signoff/ustov.toml recovery --corner ff_1v98_85c`), with the input held at +50% FS from one reset and 300 µs long, saving the control nodes and the bias lines beside the code (2026-12-25, 08:52 to 09:08 UTC).

Figure: over 283 valid samples the sliding 32-sample average ran from 5.3088 to 5.3824 about a mean of 5.3437, with the same slow drift over 60 to 100 samples as after the overdrive. The band of the recovery row about that mean runs from 5.317 to 5.371, so the run leaves it on both sides with no overdrive at all. Averaged over the same windows, vbp, vbn, vbnc, nref and the sink gate kg moved by at most 0.05 mV and did not follow the code (correlation under 0.25), while ctlp and ctln followed it exactly (correlation 0.98, about 1.1 mV) as the DAC cells move between them.

Verdict: the overdrive leaves no memory and no bias line drifts. The miss is the loop's own idle pattern at this operating point: the mean code sits 0.0104 above 5 1/3, so the pattern 5, 5, 6 gains one code about every 96 samples, and a 32-sample triangular window cannot average out a beat that slow. Its size on transistors is about 2.4 times the model's, and the reason is not found. With three recorded attempts and this analysis the row stays in signoff/pending with 201 samples. Dodging this one input by retuning K would only move the idle pattern to another level, so it was not tried.

## Missed at tt as well after the pair change

In the clean-clone CI run of 2026-12-25 at 10:01 UTC, with the input pair at w=256 l=16, recovery read 201 samples at tt, 33 at ss_1v62_0c and 183 at ff_1v98_85c. The tt reference settled at 5.1474, 0.0045 above 5 1/7, where the code pattern of period seven drifts as slowly as the one near 5 1/3 at ff. The same cause also made the wake row miss at ff_1v98_85c (Wake misses at the fast corner on the idle pattern of the settled code).

## Attempt 4: dither on transistors

What: the one-bit dither of Attempt 3, built into a scratch copy of the logic (a 15-bit LFSR stepped on clk_m, one bit held at each count sample and added to the DCO word in quarter counts ahead of the clamp), with `signoff sim signoff/ustov.toml recovery --corner ff_1v98_85c` and the same for wake, started 2026-12-25 at 10:52 UTC.

Why: the model does not reproduce the transistors' wander, so its verdict on dither needed checking on the circuit.

Figure: recovery read 161 samples (183 without dither), but the settled average now ran from 0.066 below to 0.026 above its reference of 5.3381, against 0.035 below and 0.038 above without it. The wake run never came back into its band (its last window 0.059 above a band of 0.026).

Verdict: the dither widens the swing on transistors as it did in the model, and nothing was built into the logic.
