# Narrower straps left via3 short of metal3 at their ends

## Seen

With the straps narrowed from 0.40 µm to 0.35 µm, `signoff run` on the core's trial configuration reported 544 places of "Metal3 overlap of via3 in one direction < 0.03um (via3.5 - via3.4)" in Magic and 136 of via3.5 in the KLayout deck.

## Cause

A spine that sits at the end of a strap puts its via3 within 0.015 µm of the strap's end, and the narrower strap no longer gave 0.03 µm across it either.

## Fix

Straps now run 0.23 µm past their outermost via, so every via3 has the full overlap along the strap. The next run was clean in both decks.
