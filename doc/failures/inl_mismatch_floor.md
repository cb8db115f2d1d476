# inl misses its limit under mismatch at typical

## Seen

`signoff sim signoff/ustov.toml linearity --corner tt --samples 8 -j 5` on 2026-12-25 at 05:52 UTC, with the drawn seven-unit core extracted, read inl_pct_fs = 0.2742 at tt without mismatch, and 0.1990, 0.3582, 0.5958 and 0.5923 in samples 1 to 4, so the row inl_mismatch (at most 0.5% FS in every sample) is missed. The same bench read 0.323 and 0.344% FS at ss_1v62_0c and ff_1v98_85c without mismatch, inside the limit.

## Cause

The quadrant readout leaves a window floor of about 0.28% FS about tt's K (+10.5% on the drawn core) in the loop model, over the plan's 0.25% budget (loop model note, About each corner's K). Each mismatch sample moves the two rings' gains and offsets apart, so each level locks at another phase pattern, and the floor and the pair's and cells' mismatch add in the worst samples. Which of the two dominates has not been measured.

## Fix

None yet; the row stands in signoff/pending with this figure. The floor is the larger and the better known term: a readout from more ring taps (0.20% FS in the plan's per-sample model) or a narrower K spread would lower it, and an interleaved placement of the two rings' control units would lower the pair's mismatch (layout note, Open points).
