# Low-Vt control devices cannot meet the noise budget with a usable ctl pole

## Seen

A .noise of one nfet_01v8_lvt control diode alone at 3.8 µA (scratch deck in build/work/vco, `ngspice -b`, tt) gave about 134 µVrms referred to one side by 3 µS for the first cut's diode (six units of w=3 l=2), 37 µVrms at w=72 l=8 and 28.7 µVrms at w=64 l=16. The last one already has 5.2 pF of gate capacitance. The same sweep showed that a long lvt device has a lower threshold than the first cut's L=2 device, so at L=8 the W/L that holds ctl above 0.44 V at ff_1v98_85c is about 4, not twice the first cut's 9.

## Cause

At ctl between 0.44 V and 0.55 V the lvt diode sits in moderate inversion (gm/I of 17 to 24), and its 1/f current noise falls only as the square root of its gate area. With unstarved pull-ups the seven NMOS starving devices add the diode's noise power again when they are sized for the least total area, so the control path needs about 14 pF of gate on ctl for 35 µVrms. That puts the ctl pole (diode gm over the ctl capacitance) near 0.75 MHz, far below the 2 MHz that the loop model was shown with.

## Fix

The diode and the starving devices are nfet_05v0_nvt units of l=20 (w=1.3 first, w=0.975 in the eight-unit ring that was kept). The native device is strongly inverted at the same ctl voltage, so its gm/I is about 4 and its 1/f noise is set by its length rather than its area. With the eight-unit ring the control path reads 24.4 µVrms at tt and 28.2 µVrms at ss_1v62_0c with 0.61 pF on ctl and a 4.6 MHz pole at tt (`signoff sim signoff/ustov.toml vco_noise --corner CORNER`). Its threshold also moves less over the corners, so ctl at mid-scale spans 65 mV from ss_1v62_0c to ff_1v98_85c in that bench, where the lvt diode at W/L 9 and L=8 spanned 91 mV in the scratch sweep.
