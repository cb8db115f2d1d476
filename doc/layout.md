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

The estimated wire loads (cw_*) of ustov_vco are ideal capacitors, which LVS refuses, so they must leave the schematic once the core's layout key is set. The script leaves them out of the drawing and says so for each one.

## Results

These figures come from one run on 2026-12-25 at 04:10 UTC of `signoff run` on a trial copy of signoff/ustov_core.toml with `layout = "build/layout/{cell}.mag"` in [library] and `parasitics = "c"` in the cell, against copies of the three schematic files without the cw_* loads, after `make layout`. The blocks were those of the working tree at that time (ring inverters w=0.88 l=0.5, control units nfet_05v0_nvt w=1.3 l=20).

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic | 0 errors |
| LVS against ustov_core, ustov_vco and ustov_dac | match |
| area (ustov_core.area_um2) | 11,784 µm², 65.90 µm by 178.96 µm |
| extracted wiring capacitance (ustov_core.wiring_fF) | 999.0 fF |
| verdict of the trial configuration | SIGNOFF PASS |

| Figure on the extracted core | tt | ss_1v62_0c | ff_1v98_85c | Limit |
|---|---|---|---|---|
| core_span (MHz) | 4.544 | 4.032 | 4.959 | at least 2, and 3 to 7.5 for core_span_loop_range |
| f_pos_fs_mhz | 8.882 | 8.151 | 9.367 | |
| f_neg_fs_mhz | 4.337 | 4.119 | 4.408 | |

The extracted netlist of the same run holds these capacitances at tt, each summed over every capacitor on the net. Ring n's figures equal ring p's within 0.1 fF.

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

The ring nodes carry about 1.7 times the wire that the schematic estimated, so the extracted core's span is a fifth to a quarter below that of the schematic with its estimates (5.62, 5.34 and 5.74 MHz in Ring VCO, Results, against 4.54, 4.03 and 4.96 MHz here). Once the buffers' 3 fF runs are added to out and q in the channel, every ring node carries 7 to 9 fF of wire, so the stage loads stay close to equal.

The two rings are mirrored about the array's axis, not interleaved, so a gradient along the core's height is not cancelled between them. Interleaving the two rings' control units in one row would move each starving unit away from its inverter again.

vbn carries 227 fF of wire on top of the sinks' gates, which the bias start-up has to charge. Nothing here was run on the whole channel with the extracted core, and mismatch, antenna and density rules were not run.

## Planted fault

tests/faults/core_layout_slip.patch ties every guard ring to its device's source instead of its bulk net, a slip a designer can make in one line of the script. It was applied to a copy of the tree under build/work/layout, redrawn with `make layout` and run through the same trial configuration at 04:09 UTC. DRC stayed clean and LVS failed (62 nfet_01v8 in the layout against 83 in the schematic after merging, 48 nets against 82), and core_span gave no value at any corner.
