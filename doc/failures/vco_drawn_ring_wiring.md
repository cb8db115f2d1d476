# The drawn ring carries more wiring than its schematic estimate

## Seen

Once signoff/ustov_core.toml pointed at the drawn core (layout of 2026-12-25 04:11 UTC, drawn from the six-unit ring with inverters of w=0.88), `signoff sim signoff/ustov_core.toml core_span --corner CORNER` read 4.544, 4.032 and 4.959 MHz at tt, ss_1v62_0c and ff_1v98_85c. The schematic of the same ring had read 5.687, 5.285 and 5.764 MHz with the same command an hour earlier, so the drawn core's gain is about 20% lower.

## Cause

The extracted netlist holds 8.9, 7.9, 6.8, 6.6 and 7.8 fF of wiring on n1, n2, n3, n5 and n6 of the ctlp ring, against the 4.5 fF that the schematic estimates, and 4.4 and 5.1 fF on q and out, against 1.5 fF plus the 3 fF run that the channel adds. A ring node holds about 13 fF in all, so the extra charge slows every fall. The loads are also unequal, which moves the quadrature tap away from its place in the cycle and makes the stage delays unequal.

## Fix

The wiring stayed as drawn, and the ring's gain was raised instead. The eight-unit ring of the later schematic, drawn the same way, gave 4.487, 3.520 and 5.631 MHz of span through the transconductor on the extracted core (`signoff sim signoff/ustov.toml span --corner CORNER`, 2026-12-25 05:13 UTC), ss at −30% of the design point. Six units of the same total width gave 6.759, 4.999 and 8.305 MHz, ff past the +50% that the loop is shown for. Seven units of w=1.114 give each stage a seventh of the ctl current and read 5.524, 4.217 and 6.841 MHz (05:21 UTC), every corner inside −16% to +37%, and the drawn core's own rows hold (core_span 4.530 to 5.982 MHz). The schematic no longer carries an estimate of the ring wiring, because every bench that runs the rings in the loop simulates the extracted core.
