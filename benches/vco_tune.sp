* Ustov VCO and buffer tuning
.include $USTOV_CORNER
.include ../blocks/ustov_vco.spice
.include ../blocks/ustov_buf.spice

* supplies
vaux aux 0 {vdd}
vring1 vdd1 0 {vdd}
vring2 vdd2 0 {vdd}
vring3 vdd3 0 {vdd}
vbuf1 vdb1 0 {vdd}
vbuf2 vdb2 0 {vdd}
vbuf3 vdb3 0 {vdd}

* sleep released at 200 ns
vsleep slp 0 pwl(0 {vdd} 200n {vdd} 201n 0)
rsleep slp sleep 10k

* control currents from PMOS mirrors, -FS, mid-scale and +FS
iset1 pd1 0 2.64u
xmd1 pd1 pd1 aux aux sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo1 cs1 pd1 aux aux sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
vctl1 cs1 ctl1 0
iset2 pd2 0 3.84u
xmd2 pd2 pd2 aux aux sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo2 cs2 pd2 aux aux sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
vctl2 cs2 ctl2 0
iset3 pd3 0 5.04u
xmd3 pd3 pd3 aux aux sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo3 cs3 pd3 aux aux sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
vctl3 cs3 ctl3 0

* buffer bias, copies of a gm tail unit and a DAC sink
ibp vbp 0 1.2u
xbpd vbp vbp aux aux sky130_fd_pr__pfet_01v8 w=40 l=16 ad=11.6 as=11.6 pd=80.58 ps=80.58
ibn aux vbn 0.24u
xbnd vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.44 as=0.44 pd=3.58 ps=3.58

* VCO and buffer copies, the quadrature buffers on aux so that vdb carries one buffer
xvco1 ctl1 ph1 quad1 sleep vdd1 0 ustov_vco
xbuf1 ph1 out1 vbp vbn sleep vdb1 0 ustov_buf
xbufq1 quad1 qout1 vbp vbn sleep aux 0 ustov_buf
xvco2 ctl2 ph2 quad2 sleep vdd2 0 ustov_vco
xbuf2 ph2 out2 vbp vbn sleep vdb2 0 ustov_buf
xbufq2 quad2 qout2 vbp vbn sleep aux 0 ustov_buf
xvco3 ctl3 ph3 quad3 sleep vdd3 0 ustov_vco
xbuf3 ph3 out3 vbp vbn sleep vdb3 0 ustov_buf
xbufq3 quad3 qout3 vbp vbn sleep aux 0 ustov_buf

* flip-flop clock input and wire on each output
xfn1 ck1 out1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfp1 ck1 out1 aux aux sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
cw1 out1 0 5f
xfn2 ck2 out2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfp2 ck2 out2 aux aux sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
cw2 out2 0 5f
xfn3 ck3 out3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfp3 ck3 out3 aux aux sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
cw3 out3 0 5f

* flip-flop data input and wire on each quadrature output
xdn1 dq1 qout1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdp1 dq1 qout1 aux aux sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
cwq1 qout1 0 5f
xdn2 dq2 qout2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdp2 dq2 qout2 aux aux sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
cwq2 qout2 0 5f
xdn3 dq3 qout3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdp3 dq3 qout3 aux aux sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
cwq3 qout3 0 5f

.control
set num_threads=1
save v(aux) v(vbp) v(vbn) v(ph1) v(out1) v(out2) v(out3) v(ctl1) v(ctl2) v(ctl3) i(vring1) i(vring2) i(vring3) i(vbuf1) i(vbuf2) i(vbuf3) i(vctl1) i(vctl2) i(vctl3)

* run past start-up and many periods
tran 0.5n 6u
rusage trantime

* set thresholds from the supply
meas tran vsup find v(aux) at=1u
let half = vsup/2
let lo = 0.1*vsup
let hi = 0.9*vsup

* report the buffer bias
meas tran vbp_end find v(vbp) at=5.9u
meas tran vbn_end find v(vbn) at=5.9u
meas tran vph_max max v(ph1) from=1u to=6u
meas tran vph_min min v(ph1) from=1u to=6u

* measure copy 1
meas tran ta when v(out1)=$&half rise=5
meas tran tb when v(out1)=$&half rise=20
let f = 15/(tb-ta)/1e6
echo "f1_mhz = $&f"
meas tran ictl avg i(vctl1) from=$&ta to=$&tb
meas tran ivco avg i(vring1) from=$&ta to=$&tb
meas tran ibuf avg i(vbuf1) from=$&ta to=$&tb
meas tran vctl avg v(ctl1) from=$&ta to=$&tb
let a = ictl*1e6
let b = -ivco*1e6
let c = -ibuf*1e6
echo "ictl1_ua = $&a"
echo "ivco1_ua = $&b"
echo "ibuf1_ua = $&c"
echo "vctl1 = $&vctl"
meas tran trise trig v(out1) val=$&lo rise=10 targ v(out1) val=$&hi rise=10
meas tran tfall trig v(out1) val=$&hi fall=10 targ v(out1) val=$&lo fall=10
let r = trise*1e9
let t = tfall*1e9
echo "rise1_ns = $&r"
echo "fall1_ns = $&t"

* measure copy 2
meas tran ta when v(out2)=$&half rise=5
meas tran tb when v(out2)=$&half rise=20
let f = 15/(tb-ta)/1e6
echo "f2_mhz = $&f"
meas tran ictl avg i(vctl2) from=$&ta to=$&tb
meas tran ivco avg i(vring2) from=$&ta to=$&tb
meas tran ibuf avg i(vbuf2) from=$&ta to=$&tb
meas tran vctl avg v(ctl2) from=$&ta to=$&tb
let a = ictl*1e6
let b = -ivco*1e6
let c = -ibuf*1e6
echo "ictl2_ua = $&a"
echo "ivco2_ua = $&b"
echo "ibuf2_ua = $&c"
echo "vctl2 = $&vctl"
meas tran trise trig v(out2) val=$&lo rise=10 targ v(out2) val=$&hi rise=10
meas tran tfall trig v(out2) val=$&hi fall=10 targ v(out2) val=$&lo fall=10
let r = trise*1e9
let t = tfall*1e9
echo "rise2_ns = $&r"
echo "fall2_ns = $&t"

* measure copy 3
meas tran ta when v(out3)=$&half rise=5
meas tran tb when v(out3)=$&half rise=20
let f = 15/(tb-ta)/1e6
echo "f3_mhz = $&f"
meas tran ictl avg i(vctl3) from=$&ta to=$&tb
meas tran ivco avg i(vring3) from=$&ta to=$&tb
meas tran ibuf avg i(vbuf3) from=$&ta to=$&tb
meas tran vctl avg v(ctl3) from=$&ta to=$&tb
let a = ictl*1e6
let b = -ivco*1e6
let c = -ibuf*1e6
echo "ictl3_ua = $&a"
echo "ivco3_ua = $&b"
echo "ibuf3_ua = $&c"
echo "vctl3 = $&vctl"
meas tran trise trig v(out3) val=$&lo rise=10 targ v(out3) val=$&hi rise=10
meas tran tfall trig v(out3) val=$&hi fall=10 targ v(out3) val=$&lo fall=10
let r = trise*1e9
let t = tfall*1e9
echo "rise3_ns = $&r"
echo "fall3_ns = $&t"
.endc
.end
