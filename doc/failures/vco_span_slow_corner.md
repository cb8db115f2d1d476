# Open-loop span just under the loop's range at the slow corner

## Seen

With the native control units and inverters of w=1 l=0.5, `signoff sim signoff/ustov.toml span --corner ss_1v62_0c` read vco_span_mhz = 4.493, under the 4.6 MHz that the end-point linearity budget needs at the lowest-K corner. The same ring read 5.304 at tt and 6.103 at ff_1v98_85c.

## Cause

The ring's gain moves little over the corners (2.02, 1.90 and 2.10 MHz/µA at tt, ss_1v62_0c and ff_1v98_85c in a scratch transient driven from an ideal current), but the transconductor's Gm falls at the slow corner with its high-resistance poly and rises at the fast one, so the span follows the degeneration resistor's corner spread.

## Fix

The ring's inverters were narrowed, which lowers the node charge and raises the gain by a similar fraction at every corner. With w=0.88 the core alone reads 5.687, 5.285 and 5.764 MHz at tt, ss_1v62_0c and ff_1v98_85c on its schematic (`signoff sim signoff/ustov_core.toml core_span --corner CORNER`, before the configuration took the drawn core), and the span through the transconductor as it stood at 03:46 UTC reads 5.780, 4.758 and 6.670 MHz (same span command). The eight-unit ring kept afterwards, with pull-downs of w=0.42, reads 5.885, 4.776 and 6.414 MHz through the transconductor as it stood at 03:59 UTC. The slow corner keeps only 0.18 MHz above 4.6 MHz, so a later loss of gain there, for example from the drawn core's extracted capacitance, must be made up again.
