# The static ring biased the starving devices near triode

## Seen

With the six-unit ring, the first version of the VCO noise bench read each starving device's own drain-current noise at the ring's static operating point and gave vco_noise_nstarve_uvrms = 9.19 at tt (`signoff sim signoff/ustov.toml vco_noise --corner tt`). A scratch operating point of one ring at 3.84 µA and tt then showed 0.17 V and 0.42 µA on each starving device, against 0.64 µA, a sixth of the control current.

## Cause

At the static point every stage sits at its trip voltage and its pull-up shares the stage current, so the starving device is pulled out of saturation. In a running ring it carries its full current during the fall, with up to about 1 V across it (0.97 V peak on s2 in a scratch transient at tt).

## Fix

The bench takes each starving device's noise from a diode unit, which has the same size, gate voltage and current and is saturated, and weights it by I_ctl / (7 · I_unit). The group then read 15.37 µVrms at tt, close to the (6/7) power ratio to the diode's 16.60 that the period equation gives for six diode units. The eight-unit ring adopted afterwards reads 17.84 against the diode's 16.69, the (8/7) ratio.
