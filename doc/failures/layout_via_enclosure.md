# First draw of the core failed via enclosure and minimum area

## Seen

The first complete draw of ustov_core passed LVS but failed DRC in `signoff run` on the core's configuration with its layout keys set (a trial copy of signoff/ustov_core.toml). Magic reported 4,104 places of "Metal1 overlap of Via1 < 0.03um in one direction (via.5a - via.4a)", 41 of met3.6 and 24 of met4.4a (minimum area), and the KLayout deck reported 9 of m3.6 and 8 of m4.4a.

## Cause

The 0.26 µm via1 sat on the generators' 0.23 µm metal1 stripes, so no direction had the extra 0.03 µm of metal1. A strap with one stub and a spine with one strap were shorter than 0.24 µm² allows.

## Fix

Each via1 gets a metal1 patch that runs 0.03 µm past it along the stripe (or to both sides on a flat gate pad), and every strap and spine is at least 0.8 µm long. The next run had no DRC error in either deck.
