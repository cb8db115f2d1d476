# inl misses its limit under mismatch at typical

## Seen

`signoff sim signoff/ustov.toml linearity --corner tt --samples 8 -j 5` on 2026-12-25 at 05:52 UTC, with the drawn seven-unit core extracted, read inl_pct_fs = 0.2742 at tt without mismatch, and 0.1990, 0.3582, 0.5958 and 0.5923 in samples 1 to 4, so the row inl_mismatch (at most 0.5% FS in every sample) is missed. The same bench read 0.323 and 0.344% FS at ss_1v62_0c and ff_1v98_85c without mismatch, inside the limit.

## Cause

The quadrant readout leaves a window floor of about 0.28% FS about K +10.5%, tt's K by the span bench of that time (−9.2% on the present bench), in the loop model, over the plan's 0.25% budget (loop model note, About each corner's K). Each mismatch sample moves the two rings' gains and offsets apart, so each level locks at another phase pattern, and the floor and the pair's and cells' mismatch add in the worst samples. Which of the two dominates has not been measured.

## Attempt 1: the quadrant readout as landed

The figures under Seen are the first attempt, the quadrant readout with the fraction through the pseudo-DCO (loop model note), which took the model's floor from 0.63% to about 0.26% FS near nominal K. The floor is the larger and the better known term: a readout from more ring taps (0.20% FS in the plan's per-sample model) or a narrower K spread would lower it, and an interleaved placement of the two rings' control units would lower the pair's mismatch (layout note, Open points).

## Attempt 2: ring-pair mismatch and the drawn ring in the loop model

What: the loop model was given each ring's own K and free-running offset, the drawn ring's duty cycles and tap lag measured on the extracted core at tt, its mid-code frequency (7.53 MHz) and its stronger DAC (1.216 times the model's cell), and swept at K +10.5% over K mismatch of ±3%, ±4% and ±6% and pair offsets up to ±0.2 MHz, 40 start phases each (loop model note, Drawn ring and pair mismatch).

Why: the samples' level means move by up to 0.08 code and their gain error spreads over 1.5%, which a pair offset of about 0.2 MHz and a K mismatch of a few percent would give, so the floor was expected to rise to a sample-4-like figure at some point of that grid.

Figure: inl at most 0.2737% FS and floor at most 0.3113% FS over the whole grid (`python3 model/loop_sweep.py --mode floor --k 10.5 --poles 4 --workers 1 --offset -1.19 -1.19 --dac-scale 1.216 --timing-p 0.4074 0.2735 0.4643 --timing-n 0.4078 0.2734 0.4646 --pair-mismatch 0 4 --pair-offsets -0.2 -0.1 0 0.1 0.2`, 2026-12-25 08:43 UTC), against 0.5923 and 0.5958% FS on transistors.

Verdict: the model does not reproduce the miss. The floor with a mismatched pair stays near the matched pair's, so the cause is something that the model does not hold, and the buffer delays' frequency dependence, DAC cell mismatch under DWA and slow memory on the control nodes are the next suspects.

## Attempt 3: dither from the sequence generator

What: a 15-bit LFSR in the sequence generator, stepped on clk_m, adds its low one or two bits (0 to 1 or 0 to 3 quarter counts) to the DCO word at each count sample, ahead of the clamp, on a scratch copy of the logic in the loop model.

Why: a dither breaks up the locked patterns of the DCO remainder and the quadrant readout, which a mismatched pair can set up.

Figure: one bit gave inl 0.2454 and floor 0.2454% FS against 0.2450 and 0.2797 for the present logic in the same grid of pair offsets; two bits gave inl 0.2737 and floor 0.3505% FS against 0.2732 and 0.3113 in the grid of Attempt 2.

Verdict: dropped. A random remainder reaches about the same worst window as a locked one, so the worst case does not fall, and nothing was built into the logic.

## Why the row is out of reach for now

Every attempt left the floor of the quadrant readout where it was, and the model, which holds that floor, stays under 0.32% FS where the transistors read 0.59% FS. The one change that lowers the floor itself is a finer phase readout, and that costs buffers. An octant readout needs two more tapped and buffered ring nodes a ring, four buffers more, and each buffer draws about 0.5 µA from vdda (the plan's power budget gives 2 µA to four), so about 3.6 µW more against the 0.82 µW that analog power leaves at tt. The row therefore stays in signoff/pending with its best figure, and the transistor effect that doubles the model's floor is still to be found (the recovery note's analysis shows the same factor at ff_1v98_85c).

## Met in the CI run after the pair and record changes

The clean-clone CI run of 2026-12-25 at 10:01 UTC, with the input pair at w=256 l=16 and linearity levels of 69 µs, read 0.1600, 0.4810, 0.1998, 0.2002, 0.3945, 0.2386, 0.1587 and 0.4781% FS in samples 1 to 8, so the row holds with 0.019% FS of margin and its pending row was removed. Neither change lowers the floor. Both move the phases at which the rings start each level, and the worst windows then fall elsewhere (sample 3 read 0.5958% FS before and 0.1998% FS now). The row can therefore miss again after any change that moves those phases, and a lower floor remains the only lasting fix.

## Under ngspice's own truncation tolerance

The linearity bench now holds its largest step to 1 ns under ngspice's own truncation tolerance (Benches, section Time step of the linearity bench). In the CI run of 2026-12-26 at 06:24 UTC the eight samples read 0.1199, 0.1610, 0.1986, 0.1194, 0.1182, 0.0795, 0.1587 and 0.1192% FS, and the corners 0.1187, 0.1400 and 0.3023% FS, so on this bench the transistors no longer read about twice the model's floor.
