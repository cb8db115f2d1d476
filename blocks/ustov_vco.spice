* Ustov current-starved ring VCO
.subckt ustov_vco ctl out q sleep vdda vssa

* ring supply header
xhdr vring sleep vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ standard Vt for low sleep leakage, drop of a few mV at 2 uA

* control diode, seven units that centre ctl in 0.44 to 0.55 V
xd1 ctl ctl vssa vssa sky130_fd_pr__nfet_05v0_nvt w=1.114 l=20 ad=0.323 as=0.323 pd=2.81 ps=2.81  $ native and strongly inverted, so gm/I near 4 and 1/f noise set by length, l=20 clear of the kit's model fault near l=25; seven units give each stage a seventh of ctl, which makes up for the drawn ring wiring
xd2 ctl ctl vssa vssa sky130_fd_pr__nfet_05v0_nvt w=1.114 l=20 ad=0.323 as=0.323 pd=2.81 ps=2.81  $ unit as xd1
xd3 ctl ctl vssa vssa sky130_fd_pr__nfet_05v0_nvt w=1.114 l=20 ad=0.323 as=0.323 pd=2.81 ps=2.81  $ unit as xd1
xd4 ctl ctl vssa vssa sky130_fd_pr__nfet_05v0_nvt w=1.114 l=20 ad=0.323 as=0.323 pd=2.81 ps=2.81  $ unit as xd1
xd5 ctl ctl vssa vssa sky130_fd_pr__nfet_05v0_nvt w=1.114 l=20 ad=0.323 as=0.323 pd=2.81 ps=2.81  $ unit as xd1
xd6 ctl ctl vssa vssa sky130_fd_pr__nfet_05v0_nvt w=1.114 l=20 ad=0.323 as=0.323 pd=2.81 ps=2.81  $ unit as xd1
xd7 ctl ctl vssa vssa sky130_fd_pr__nfet_05v0_nvt w=1.114 l=20 ad=0.323 as=0.323 pd=2.81 ps=2.81  $ unit as xd1

* stage 1
xip1 n1 out vring vring sky130_fd_pr__pfet_01v8 w=0.88 l=0.5 ad=0.255 as=0.255 pd=2.34 ps=2.34  $ unstarved, its threshold sets the fall swing and its gate most of the node charge, so K depends little on vdda
xin1 n1 out s1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ narrow to keep the node charge and the ring current low
xns1 s1 ctl vssa vssa sky130_fd_pr__nfet_05v0_nvt w=1.114 l=20 ad=0.323 as=0.323 pd=2.81 ps=2.81  $ one diode unit, so it carries exactly a seventh of the ctl current

* stage 2
xip2 n2 n1 vring vring sky130_fd_pr__pfet_01v8 w=0.88 l=0.5 ad=0.255 as=0.255 pd=2.34 ps=2.34  $ as stage 1
xin2 n2 n1 s2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as stage 1
xns2 s2 ctl vssa vssa sky130_fd_pr__nfet_05v0_nvt w=1.114 l=20 ad=0.323 as=0.323 pd=2.81 ps=2.81  $ one diode unit

* stage 3
xip3 n3 n2 vring vring sky130_fd_pr__pfet_01v8 w=0.88 l=0.5 ad=0.255 as=0.255 pd=2.34 ps=2.34  $ as stage 1
xin3 n3 n2 s3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as stage 1
xns3 s3 ctl vssa vssa sky130_fd_pr__nfet_05v0_nvt w=1.114 l=20 ad=0.323 as=0.323 pd=2.81 ps=2.81  $ one diode unit

* stage 4
xip4 q n3 vring vring sky130_fd_pr__pfet_01v8 w=0.88 l=0.5 ad=0.255 as=0.255 pd=2.34 ps=2.34  $ as stage 1
xin4 q n3 s4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as stage 1
xns4 s4 ctl vssa vssa sky130_fd_pr__nfet_05v0_nvt w=1.114 l=20 ad=0.323 as=0.323 pd=2.81 ps=2.81  $ one diode unit

* stage 5
xip5 n5 q vring vring sky130_fd_pr__pfet_01v8 w=0.88 l=0.5 ad=0.255 as=0.255 pd=2.34 ps=2.34  $ as stage 1
xin5 n5 q s5 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as stage 1
xns5 s5 ctl vssa vssa sky130_fd_pr__nfet_05v0_nvt w=1.114 l=20 ad=0.323 as=0.323 pd=2.81 ps=2.81  $ one diode unit

* stage 6
xip6 n6 n5 vring vring sky130_fd_pr__pfet_01v8 w=0.88 l=0.5 ad=0.255 as=0.255 pd=2.34 ps=2.34  $ as stage 1
xin6 n6 n5 s6 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as stage 1
xns6 s6 ctl vssa vssa sky130_fd_pr__nfet_05v0_nvt w=1.114 l=20 ad=0.323 as=0.323 pd=2.81 ps=2.81  $ one diode unit

* stage 7
xip7 out n6 vring vring sky130_fd_pr__pfet_01v8 w=0.88 l=0.5 ad=0.255 as=0.255 pd=2.34 ps=2.34  $ as stage 1
xin7 out n6 s7 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as stage 1
xns7 s7 ctl vssa vssa sky130_fd_pr__nfet_05v0_nvt w=1.114 l=20 ad=0.323 as=0.323 pd=2.81 ps=2.81  $ one diode unit

* dummy buffer inputs, so every ring node carries the load of out and q
xdp1 vdda n1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as the buffer's input pfet
xdn1 vssa n1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as the buffer's input nfet
xdp2 vdda n2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as the buffer's input pfet
xdn2 vssa n2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as the buffer's input nfet
xdp3 vdda n3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as the buffer's input pfet
xdn3 vssa n3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as the buffer's input nfet
xdp5 vdda n5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as the buffer's input pfet
xdn5 vssa n5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as the buffer's input nfet
xdp6 vdda n6 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as the buffer's input pfet
xdn6 vssa n6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as the buffer's input nfet

* sleep pull-down on n1
xslp n1 sleep vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, only holds the ring state

.ends ustov_vco
