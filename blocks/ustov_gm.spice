* Ustov degenerated transconductor
.subckt ustov_gm vinp vinn ctlp ctln vbp sleep vdda vssa

* tail, positive side
xtp1 sp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ copy of the bias diode at 1.25 uA, W/L 5 keeps Vdsat near 85 mV at ss, l=20 for 1/f noise
xtp2 sp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ unit as xtp1
xtp3 sp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ unit as xtp1
xtp4 sp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ unit as xtp1
xtp5 sp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ unit as xtp1, with xtp6 the 1.9 uA that xkp takes off again
xtp6 sp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ half unit

* tail, negative side
xtn1 sn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ unit as xtp1
xtn2 sn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ unit as xtp1
xtn3 sn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ unit as xtp1
xtn4 sn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ unit as xtp1
xtn5 sn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ unit as xtp1
xtn6 sn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ half unit

* input pair, drains crossed, wells on vdda
xpp ctln vinp sp vdda sky130_fd_pr__pfet_01v8_lvt w=256 l=16 ad=74.24 as=74.24 pd=512.58 ps=512.58  $ W/L 16 keeps the low-pin device saturated at ff and 1.62 V and the slow tail 0.10 V, area for 1/f noise
xpn ctlp vinn sn vdda sky130_fd_pr__pfet_01v8_lvt w=256 l=16 ad=74.24 as=74.24 pd=512.58 ps=512.58  $ as xpp

* degeneration, six segments
xr1 sp r1 vssa sky130_fd_pr__res_high_po w=0.69 l=98  $ 47 kOhm, a sixth of 280 kOhm, so that 0.4 V gives 1.18 uA a side at tt
xr2 r1 r2 vssa sky130_fd_pr__res_high_po w=0.69 l=98  $ as xr1
xr3 r2 r3 vssa sky130_fd_pr__res_high_po w=0.69 l=98  $ as xr1
xr4 r3 r4 vssa sky130_fd_pr__res_high_po w=0.69 l=98  $ as xr1
xr5 r4 r5 vssa sky130_fd_pr__res_high_po w=0.69 l=98  $ as xr1
xr6 r5 sn vssa sky130_fd_pr__res_high_po w=0.69 l=98  $ as xr1

* fixed sinks, one and a half tail units off each control node
xkp ctlp kg kp1 vssa sky130_fd_pr__nfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58  $ wide for low Vdsat, so its current holds as ctl swings at ff
xrkp1 kp1 kp2 vssa sky130_fd_pr__res_high_po w=0.69 l=80  $ 76 kOhm in two, drops 0.14 V and cuts the sink's 1/f noise
xrkp2 kp2 vssa vssa sky130_fd_pr__res_high_po w=0.69 l=80  $ as xrkp1
xkn ctln kg kn1 vssa sky130_fd_pr__nfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58  $ as xkp
xrkn1 kn1 kn2 vssa sky130_fd_pr__res_high_po w=0.69 l=80  $ as xrkp1
xrkn2 kn2 vssa vssa sky130_fd_pr__res_high_po w=0.69 l=80  $ as xrkp1

* sink bias at a quarter scale
xkq kg vbp vdda vdda sky130_fd_pr__pfet_01v8 w=36.5 l=20 ad=10.59 as=10.59 pd=73.58 ps=73.58  $ 0.365 of a tail unit, trimmed for its higher Vsd so that each sink takes 1.85 uA at tt
xkd kg kg kd1 vssa sky130_fd_pr__nfet_01v8 w=18 l=20 ad=5.22 as=5.22 pd=36.58 ps=36.58  $ quarter of xkp
xrkd1 kd1 kd2 vssa sky130_fd_pr__res_high_po w=0.69 l=320  $ four times xrkp1, same drop at a quarter of the current
xrkd2 kd2 vssa vssa sky130_fd_pr__res_high_po w=0.69 l=320  $ as xrkd1

* invert sleep
xsip sleepb sleep vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long for low leakage
xsin sleepb sleep vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long for low leakage

* tails and sinks off in sleep
xoff vbp sleepb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pulls the tail gates to vdda
xkoff kg sleep vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ pulls the sink gates to vssa

.ends ustov_gm
