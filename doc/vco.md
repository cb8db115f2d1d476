# Ring VCO

ustov_vco is a seven-stage ring whose falling edges are starved by a current mirrored from the control node and whose rising edges are not. The transconductor's current and the DAC sinks meet at ctl, where a diode of seven native NMOS units (nfet_05v0_nvt, w=1.114 l=20) sets the voltage. Each stage pulls down through one more unit of the same size, so every stage's fall current is exactly a seventh of the ctl current. The pull-ups (pfet_01v8) run straight from the header rail. A pfet_01v8 header cuts the ring's supply in sleep and a small NMOS holds n1 low, so the ring always starts from the same state.

| Port | Direction | Function |
|---|---|---|
| ctl | in | control node, the diode's drain and gate |
| out | out | ring node n7, to a buffer |
| q | out | ring node n4, the quadrature tap, to a buffer |
| sleep | in | high turns the header off and pulls n1 low |
| vdda, vssa | supply | 1.8 V analog supply and ground |

Every ring node carries the same load: n1, n2, n3, n5 and n6 carry a dummy buffer input, and out and q carry the buffer that the channel hangs on them. The ring's wiring comes from the drawn core's extraction (6.6 to 8.9 fF a ring node, see the layout note), so the schematic carries no estimate of it.

## Period and gain

A stage's output falls at I_s/C from the rail until the next stage's pull-up carries I_s, a swing ΔV close to the pull-up's threshold rather than to vdda. The unstarved pull-up then restores the next node in a few nanoseconds (4.4 ns from 10% to 90% at tt and 3.84 µA, against a 128.5 ns period, scratch transient). With I_s = I_ctl/7 the period is

T = 7 · (C·ΔV / I_s + t_r) ≈ 49 · C·ΔV / I_ctl

so the frequency is close to proportional to the control current and depends on the supply only through the short rise time t_r. The gain K = df/dI_ctl is set by the node charge C·ΔV (inverter gates, drains, dummy load and wire). From a PMOS mirror it moves by −7.1% at ss_1v62_0c and +2.0% at ff_1v98_85c against tt (vco_tune, below).

## Noise of the control path

The control path is the diode and the seven starving units. A current noise at ctl enters where the signal current enters, so the loop does not shape it, and it reads at the input as i_n / Gm. Each diode unit refers one to one. A starving device sets the fall of one stage in seven, and only the falls scale as 1/I, so its noise current i reads at ctl as i · I_ctl / (7 · I_s) = i. The native device is strongly inverted at ctl (gm/I near 4), where its 1/f current noise depends on its current and length rather than its area, so the seven starving units together add as much noise power as the seven diode units.

The pull-ups are not in the control path, but their 1/f noise moves each trip point and so the period. A pull-up noise current i moves its stage's trip by i / gm out of the fall swing ΔV, so it reads at ctl as i · I_ctl / (7 · gm · ΔV). The noise bench prints it as its own group for the model, outside the control-path figure.

## Sizes

| Device | Size | Reason |
|---|---|---|
| xd1 to xd7, control diode | nfet_05v0_nvt w=1.114 l=20, seven units | A native device is strongly inverted at 0.45 to 0.55 V, so its 1/f noise and gm/I are low and its threshold moves less over corners than the lvt device's. The units' total width (7.8 µm) centres ctl in its window at mid-scale current at every corner, and seven units rather than eight give each stage a seventh of the ctl current, which makes up for the drawn ring's wiring. l=20 stays clear of the kit's model fault near l=25 (failure note "The native device model stops at lengths near 25 µm"). |
| xns1 to xns7, starving devices | one diode unit each | Carries exactly a seventh of the ctl current by unit count, so the mirror ratio holds at every corner and the layout is one array of 14 equal units a ring. |
| xip1 to xip7, pull-ups | pfet_01v8 w=0.88 l=0.5 | Unstarved. Its threshold sets the fall swing, and its gate, the larger part of the node charge, sets K. Its area also sets the ring's own 1/f noise, so it is not made smaller. |
| xin1 to xin7, pull-downs | nfet_01v8 w=0.42 l=0.5 | Minimum width, to keep the node charge and the ring current low. It only passes the fall current. |
| xhdr, header | pfet_01v8 w=2 l=0.5 | Standard Vt for low sleep leakage, a few mV of drop at 2 µA. |
| xslp, sleep pull-down | nfet_01v8 w=0.42 l=0.15 | Only holds n1 low in sleep. |
| xdp, xdn, dummy loads | as the buffer's input pair | Give n1, n2, n3, n5 and n6 the load that out and q see. |

Every control device is one w=1.114 l=20 unit, so nothing needs splitting.

## Results

The ring in this file was drawn (layout note) and every whole-channel bench simulates it extracted. Its figures below come from the CI run started 2026-12-25 at 06:36 UTC, except the two span rows, which come from `signoff sim signoff/ustov.toml span` at each corner on 2026-12-26 between 05:05 and 05:10 UTC. vco_noise runs the schematic ring, and span the extracted core through the schematic transconductor, with 1 µA into each copy's iref pin and the channel's 3 fF of wire on each ring output and quadrature node.

| Figure | tt | ss_1v62_0c | ff_1v98_85c | Bench |
|---|---|---|---|---|
| vco_noise_uvrms, control path (µVrms, row vco_noise, at most 35) | 23.34 | 26.95 | 18.65 | vco_noise |
| vco_noise_diode_uvrms and vco_noise_nstarve_uvrms, each | 16.50 | 19.06 | 13.19 | vco_noise |
| vco_noise_pullup_uvrms, ring, not in the row | 15.76 | 19.26 | 17.08 | vco_noise |
| vco_noise_with_pullups_uvrms | 28.16 | 33.13 | 25.29 | vco_noise |
| ctl_pole_mhz | 4.39 | 4.43 | 4.07 | vco_noise |
| capacitance on ctl (pF) | 0.639 | 0.647 | 0.638 | vco_noise |
| ctl at mid-scale (V) | 0.492 | 0.521 | 0.459 | vco_noise |
| control current at mid-scale (µA) | 3.85 | 3.75 | 3.97 | vco_noise |
| vco_span_mhz, extracted core through the transconductor | 4.538 | 3.606 | 5.654 | span |
| K against the design point of 5 MHz | −9.2% | −27.9% | +13.1% | span |
| core_span, the drawn core alone (MHz) | 5.237 | 4.536 | 5.851 | core_span |

The bench adds 20 fF of wire on ctl, while the drawn core's extraction puts about 147 fF on each control net, so the pole of the drawn core is about 3.7 MHz at tt rather than 4.4 MHz. The loop model was run with poles of 2 and 5 MHz and of 4 MHz about each corner's K (loop model note), which brackets both.

### On the drawn core

The drawn ring nodes carry 6.6 to 8.9 fF of wiring against the 4.5 fF that the schematic first estimated, so the extracted ring ran about a quarter slower than the schematic with the same sizes. The span through the transconductor was taken on the extracted core three times, changing only the number of diode units (the units' total width held ctl in place):

| Diode units | Unit width | tt | ss_1v62_0c | ff_1v98_85c | State |
|---|---|---|---|---|---|
| 8 | 0.975 | 4.487 | 3.520 | 5.631 | ss at −30% of the design point, where the loop's floor is highest |
| 6 | 1.3 | 6.759 | 4.999 | 8.305 | ff at +66%, past the +50% that the loop is shown for |
| 7 | 1.114 | 5.524 | 4.217 | 6.841 | kept (with the bias mirror's PMOS branch as it then was) |

These three runs fed each copy of the span bench 1.15 µA and left out the ring outputs' wire. On the present bench the kept ring reads 4.538, 3.606 and 5.654 MHz (Results).

The spread between ss and ff (a ratio of 0.64) is wider than the −8% to +40% window of the plan's floor budget (0.66), because the transconductor's Gm spreads −10% and +17% over the corners on top of the ring's own −7% and +2%. So no choice of units fits the window. Every corner's K (−27.9% to +13.1%) lies inside the −40% to +50% over which the loop model shows the loop converting and recovering, but ss_1v62_0c's lies 20 points below the window, in the band from −40% to −21% where the loop sweep's 1% steps read a floor of up to 0.3150% FS with a 2 MHz ctl pole and 0.3604% FS with a 5 MHz pole (loop model note). The loop model's 0.1% steps were taken about −15.7%, not about −27.9%.

The two hand benches run from a scratch folder with a corner file, for example:

```
mkdir -p build/blocks/vco && cd build/blocks/vco
USTOV_CORNER=$PWD/../../../benches/corners/ss_1v62_0c.spice ngspice -b ../../../benches/vco_tune.sp
```

vco_tune drives three rings from PMOS mirrors at the −FS, mid-scale and +FS control currents (2.64, 3.84 and 5.04 µA), so its K is the ring's own. The span through the transconductor spreads more (3.606 to 5.654 MHz, Results) than the ring's own K (2.10 to 2.31 MHz/µA), because the degeneration resistor's Gm falls at ss_1v62_0c and rises at ff_1v98_85c.

The ctl pole is the diode's conductance (gm plus gds of the seven units) over the capacitance on ctlp: the gates of the 14 units, each counted at a diode unit's capacitance, the input pair's drain, the eight DAC switches' drains and the bench's 20 fF of wire. Other devices that the transconductor hangs on ctl add a few fF and are not counted. An admittance read from an AC run was tried instead and dropped, because the static ring couples into ctl through the starving devices and the reading moved with frequency (0.47 pF at 1 MHz at ss_1v62_0c, negative below 30 kHz).

## The noise bench

benches/vco_noise.sp holds one front end at mid-scale (inputs at 0.4 V through 10 kΩ, DAC at code 4) with both rings and the four buffers, and runs .noise from 0.5 to 500 Hz on the default sparse solver. ngspice cannot run .noise on an oscillator, so the rings sit at their static operating point. The bench reads a device's own drain-current noise through a referral port, a current source of zero DC value across that device's drain and source. The diode units are referred to vinp directly, and the volts at vinp for each ampere at ctl come from the ratio of the two readings of one diode unit. Both rings add independently. The bench stops with a message when the operating point has no supply or the control current is below 1 µA.

At the static point every stage shares its current with its pull-up, so the starving devices sit near triode (0.18 V across them and 0.32 µA at tt with 3.84 µA into ctl, scratch operating point), while during a fall they are saturated at their share of the ctl current with up to about 1 V across them (0.96 V peak on s2 in a scratch transient of the eight-unit ring). Each starving device therefore takes the noise of a diode unit, which has its size, its gate voltage and its current and is saturated. The pull-ups are read at the static point, where each one carries 0.32 µA at a Vsg of 0.94 V, close to its bias at the trip. The input NMOS of each stage acts as a cascode during the fall and is left out, as is the header.

## What was tried

| Attempt | Result | Command |
|---|---|---|
| lvt diode and starving devices, W and L scaled together | 35 µVrms needs about 14 pF of gate on ctl and puts the ctl pole near 0.75 MHz, so it was dropped (failure note "Low-Vt control devices cannot meet the noise budget with a usable ctl pole") | scratch .noise of the diode alone at tt |
| six native units of w=1.3, inverters w=1 l=0.5 | span 5.304, 4.493 and 6.103 MHz at tt, ss_1v62_0c and ff_1v98_85c with the transconductor then in place, under 4.6 MHz at ss | span at each corner |
| inverters w=0.95 | schematic core span 5.268, 4.998, 5.472 MHz | core_span at each corner |
| inverters w=0.92 | schematic core span 5.404, 5.090, 5.763 MHz | core_span at each corner |
| inverters w=0.88 | schematic core span 5.622, 5.344, 5.738 MHz, and 5.687, 5.285, 5.764 MHz in a repeat run at 03:56 UTC, two rings 2.76 µA at tt | core_span at each corner, vco_tune at tt |
| pfet_01v8_hvt pull-ups | K 1.91, 1.71 and 2.07 MHz/µA from ideal currents, a wider spread than with pfet_01v8, so it was dropped | scratch transient at each corner |
| eight diode units of w=0.975 with inverters of w=0.5 | 1.06 µA a ring at tt instead of 1.38 µA, but the smaller pull-ups would have about a third more 1/f noise by their gate area (estimated, not run), so it was not adopted | scratch transient at tt |
| seven diode units of w=1.114, pull-downs of w=0.5 | K 2.52 MHz/µA and 1.25 µA a ring at tt, too fast | scratch transient at tt |
| eight diode units of w=0.975, pull-ups w=0.88, pull-downs w=0.42 | K 2.26 MHz/µA as before and 1.10 µA a ring at tt on the schematic, but 3.52 MHz of span at ss_1v62_0c on the drawn core | vco_tune, span on the extracted core |
| seven diode units of w=1.114, pull-ups w=0.88, pull-downs w=0.42, kept | span 5.524, 4.217 and 6.841 MHz on the drawn core | span on the extracted core |

PMOS-side starving is gone, so no second pole and no PMOS-side reference remain in the control path, and the first cut's 4% gain mismatch from a single small reference unit no longer applies.

## Open points

- The corners' K spread is wider than the plan's floor window (On the drawn core, above). Narrowing it needs a transconductor whose Gm tracks the ring's K over the corners, or a ring whose K moves against the degeneration resistor.
- The native diode's gm/I is about five times lower than the lvt diode's, so ctl moves five times further for the same current (0.49 to 0.62 V over ±FS at tt in the span bench). The transconductor's headroom and distortion benches see that swing, and both held.
- For the same reason a threshold mismatch between units moves the current about five times less than in an lvt unit of the same area. Mismatch is simulated only through the linearity bench's samples.
- The pull-up group is real ring noise. It is carried for the model and kept out of the control-path row. With it the VCO reads 33.13 µVrms at ss_1v62_0c, just inside 35.
- The hand benches vco_tune and vco_start were last run on the eight-unit ring (K 2.10 to 2.31 MHz/µA, start 113 to 132 ns); they were not run again on the seven-unit ring, whose start from sleep the wake bench covers in the whole channel.
