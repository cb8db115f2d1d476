# Wake bench refused its own unsettled record

## Seen

`signoff sim signoff/ustov.toml wake --corner ff_1v98_85c` on a scratch copy of the logic with a dither (2026-12-25 at 10:52 UTC) gave no wake figure: post.py stopped with "record ends outside the band 199.5 us after the release, 200 us needed to read it as unsettled".

## Cause

A record that ends outside the band reads as one sample past its end, and post.py accepts that reading only when it lies at least twice the specification's limit (200 µs) after the release. The guard measured the time of the last code instead, which the logic reads half a sample before the record's end, so the deck's 200 µs after the wake always fell 0.5 µs short.

## Fix

The guard now checks the figure it would print, one sample past the last code (200.5 µs on the deck). tests/test_record_lengths.py runs an unsettled record of each deck's own length through post.py and expects a figure beyond twice the limit; the old guard fails it.
