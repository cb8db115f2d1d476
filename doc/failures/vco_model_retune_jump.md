# The ring model jumped its phase at every DAC step

## Seen

The first run of the quadrant-readout logic test (`make test-rtl`, 2026-12-25 02:50 UTC) failed its edge check on both rings: 123 and 152 ring edges moved the decoded count by more than one quadrant, and two or three edges changed two sampled bits at once. Every failing edge sat 1 ns after a DAC step, where a ph edge and a qd edge of one ring arrived 0.2 ns apart, the skew of their two edge delays.

## Cause

The model folds each frequency change into the ring's phase. With the first-order ctl pole added, the fold called the phase function after the target had already taken its new value, so the elapsed time since the last fold ran at the new frequency. The phase then jumped at each DAC step and the ring emitted two events on one instant.

## Fix

The model keeps the course, the target in force since the last fold, and extrapolates with it. The fold takes the phase and frequency first and only then takes the new target. With the fix the same test checked 8,831 and 7,922 ph rises of the two rings with every edge moving the count by exactly one quadrant, and the model's test of edge times after a step, against the closed form at poles of 0, 2 and 5 MHz, holds to 2 ps.
