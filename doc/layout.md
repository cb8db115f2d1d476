# Drawn core

ustov_core holds the two ring VCOs and the feedback DAC with its reference units. It is drawn by one Magic Tcl script, layout/ustov_core.tcl, from the kit's own device generators. The script reads blocks/ustov_core.spice, blocks/ustov_vco.spice and blocks/ustov_dac.spice when it runs, so every device size and unit count comes from the schematic, and a change of size or unit count in a block needs no edit of the script. Each transistor is one generated device with its own guard ring, tied by a via on the ring's left side to the device's bulk net (vssa for every nfet, the ring's header rail vring or vdda for the pfets). Only the DAC sinks are split, by width, into two halves each (w=0.75 l=20), so that they tile into a common-centroid array.

![ustov_core](layout.png)

The picture is generated (`make layout-picture`, which runs layout/picture.sh on the stream file).

## Floorplan

The devices stand in twelve rows, each centred on the core's vertical axis. The sink array sits in the middle, and the rows below its axis are the mirror image of those above it. Ring n is ring p turned over, device for device, so the two rings are drawn alike and their node capacitances agree within 0.1 fF. The long devices (the VCO control units and the DAC sinks) stand on end, so that each starving unit sits under its own inverter and the sink array is no wider than a ring.

| Row | Units | Drawn |
|---|---|---|
| 1 | ring p dummy loads of n1, n6, n2, n5, n3 | flipped |
| 2 | ring p header xhdr, sleep pull-down xslp, then xin and xip of stages 1, 7, 2, 6, 3, 5, 4 | upright |
| 3 | ring p control: diode units xd1 to xd3, starving units xns1, 7, 2, 6, 3, 5, 4, diode units xd4 to xd7 | on end |
| 4 | DAC cells 0 to 3, drivers xia to xid and switches xsn, xsp, then the sink pull-down xoff | upright |
| 5 | cascodes xcc0 to xcc3 and reference cascodes xrc0, xrc1 | upright |
| 6 | sink array, upper row | on end |
| 7 | sink array, lower row | flipped, on end |
| 8 | reference cascodes xrc2, xrc3 and cascodes xcc4 to xcc7 | flipped |
| 9 | DAC cells 4 to 7, drivers and switches | flipped |
| 10 to 12 | ring n, the mirror of rows 3, 2 and 1 | flipped, flipped, upright |

The stages stand in folded order, so that ring neighbours, the closing node out included, are at most two stages apart. The dummy loads are flipped, so that their gates and the next stage's gates meet in the same channel. Devices are 0.3 µm apart, and two pfets 1.4 µm apart, because every pfet has an n-well of its own.

## Sink array

Each entry below is one half of a sink (w=0.75 l=20). The upper row is the table at the top of the script, and the lower row is its point mirror, so the two halves of every DAC cell and of every reference unit lie at the same distance from the array's centre. A dummy of the same size, with every terminal on vssa, closes each end of both rows.

| Row | Columns 1 to 14 |
|---|---|
| upper | dummy, cs0, cs1, cs2, cs3, rs0, rs1, rs2, rs3, cs4, cs5, cs6, cs7, dummy |
| lower | dummy, cs7, cs6, cs5, cs4, rs3, rs2, rs1, rs0, cs3, cs2, cs1, cs0, dummy |

## Wiring

Every terminal is taken up from the generator's own metal1 through a via1 at the end of its stripe or pad, and a metal2 stub runs straight up or down into the channel next to the row. A row's gates go one way and its drains, sources and guard rings the other. Each channel has two halves, one for the row above it and one for the row below, so no two stubs ever share a column. In each half the metal3 straps (0.35 µm wide on a 0.65 µm pitch) are packed into lanes from the left, so nets whose straps do not overlap share a lane, and the supplies take the lanes farthest from the row. A net that reaches more than one strap, and every port, gets a metal4 spine (0.4 µm wide on a 1 µm grid) near the middle of its stubs, with a via3 on each of its straps. Metal4 crosses the devices freely, because nothing else on the core uses it.

Each port is labelled on metal4 at the top end of its spine, in the order of the schematic's port list.

| Port | Connects |
|---|---|
| ctlp, ctln | control node of ring p and ring n (diode units and starving gates), DAC switch drains |
| outp, qp, outn, qn | ring node n7 and the quadrature tap n4 of each ring |
| sel0 to sel7 | gates of the first inverter of each DAC cell's driver |
| vbn | sink gates, reference cascode drains, xoff |
| vbnc | gates of the cell cascodes |
| nref | gates of the reference cascodes |
| sleep | ring headers and sleep pull-downs, xoff |
| vdda, vssa | supply and ground, every guard ring |

## Building the core

`make layout` draws the core into build/layout: ustov_core.mag with the generated device cells beside it, and ustov_core.gds. It writes its log to build/layout/ustov_core.log, prints the rows and the core's size, and fails when Magic fails or its log holds an error. Neither the .mag files nor the GDS are committed. The make fragment is mk/layout.mk, so until the Makefile includes it you run it as

```
make -f Makefile -f mk/layout.mk layout
```

The schematic of ustov_vco carries no estimated wire load, because LVS refuses ideal capacitors and every bench that runs the rings in the loop simulates the extracted core. The script would leave such loads out of the drawing and say so for each one.

## Results

signoff/ustov_core.toml gives the core its layout and parasitics "c", and signoff/ustov.toml does the same, so every bench that holds ustov_core simulates this extraction. These figures come from the CI run of this landing (`.ci/run` on a clean clone, started 2026-12-25 at 06:36 UTC), which runs `make layout` and then `signoff run signoff/ustov_core.toml` whole.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic | 0 errors |
| LVS against ustov_core, ustov_vco and ustov_dac | match, 153 devices and 20 ports |
| area (ustov_core.area_um2) | 11,784 µm², 65.90 µm by 178.96 µm |
| extracted wiring capacitance (ustov_core.wiring_fF) | 1,010 fF |
| planted fault tests/faults/core_layout_slip.patch | caught by LVS |
| verdict | SIGNOFF PASS |

| Figure on the extracted core | tt | ss_1v62_0c | ff_1v98_85c | Limit |
|---|---|---|---|---|
| core_span (MHz) | 5.237 | 4.536 | 5.851 | at least 2, and 3 to 7.5 for core_span_loop_range |

The extracted netlist of a trial run on 2026-12-25 at 04:10 UTC, with the ring's control units then of w=1.3 (the nets' routes have not changed since), holds these capacitances, each summed over every capacitor on the net. Ring n's figures equal ring p's within 0.1 fF.

| Net | Wiring (fF) | Schematic estimate (fF) |
|---|---|---|
| ring nodes n1, n2, n3, n5, n6 | 8.9, 7.8, 6.8, 6.6, 7.8 | 4.5 |
| out, q | 5.1, 4.4 | 1.5, plus the 3 fF run to the buffer in the channel |
| starving sources s1 to s7 | 2.6 to 3.6 | none |
| vring | 29.4 | none |
| ctlp, ctln | 147.0, 147.0 | none |
| vbn | 226.7 | none |
| vbnc, nref, sleep | 27.3, 19.3, 28.2 | none |

## Limits of this cut

The ring nodes carry about 1.7 times the wire that the schematic first estimated, so the drawn ring ran a fifth to a quarter slower than its schematic. The ring was retuned for it with seven control units instead of eight (failure note "The drawn ring carries more wiring than its schematic estimate"). Once the buffers' 3 fF runs are added to out and q in the channel, every ring node carries 7 to 9 fF of wire, so the stage loads stay close to equal.

The two rings are mirrored about the array's axis, not interleaved, so a gradient along the core's height is not cancelled between them. Interleaving the two rings' control units in one row would move each starving unit away from its inverter again.

vbn carries 227 fF of wire on top of the sinks' gates, which the bias start-up has to charge; bias_start stays under 10 µs at every corner. Mismatch is simulated only in the linearity bench's eight samples, and antenna and density rules were not run.
