* Ustov cascode bias mirror
.subckt ustov_bias iref nref vbp vbn vbnc sleep vdda vssa

* invert sleep
xsip sleepb sleep vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long for low leakage
xsin sleepb sleep vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long for low leakage

* reference path, opened in sleep
xsw iref sleepb nref vssa sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ series switch, standard Vt, wide to pass 1 uA with its source near 0.83 V at ss
xrr nref vbn vssa sky130_fd_pr__res_high_po w=0.69 l=170  $ about 80 kOhm, lifts the cascode gates to split the DAC headroom between sink and cascode
xrg nref vbnc vssa sky130_fd_pr__res_high_po w=0.69 l=10  $ about 5 kOhm, carries no DC, feeds the cell cascode gates

* PMOS branch, two DAC units at 0.5 uA
xbc1 vbp vbnc x1 vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ DAC cell cascode
xbs1 x1 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ DAC cell sink, repeated so that narrow-width effects match
xbc2 vbp vbnc x2 vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as xbc1
xbs2 x2 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ as xbs1
xpd vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 0.4 of a gm tail unit at 0.5 uA, the tails' current density on 0.75 uA less than a whole unit

* wake boost: pulls vbp down until a half tail unit out-draws one DAC unit,
* which happens some 35 mV above the final vbp, then stays off
xse bs vbp vdda vdda sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ half a tail unit, so it tracks the tails
xsc bs vbnc y1 vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ DAC cell cascode
xss y1 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ DAC cell sink, 0.25 uA against the sense
xsl bs sleep vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ starts the sense low at wake
xnp1 bn sleep vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ NOR of bs and sleep, long to cut crowbar while bs moves
xnp2 boost bs bn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as xnp1
xnn1 boost sleep vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as xnp1
xnn2 boost bs vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as xnp1
xbsw vbp boost z1 vssa sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ boost switch, wide enough to pass the sink current with little drop
xbk z1 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ boost sink, about 10 uA from vbn, slews the gates of the eleven l=20 tail units

* lines to their off rails in sleep
xup vbp sleepb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ PMOS gates to vdda
xdn vbnc sleep vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ cascode gates to vssa

.ends ustov_bias
