Ustov core span
.include blocks/ustov_vco.spice
.include blocks/ustov_dac.spice
.include blocks/ustov_core.spice
.include blocks/ustov_bias.spice
.include blocks/ustov_buf.spice

* supplies
vsup vdda 0 {vdd}
vaux aux 0 {vdd}

* iref from its own supply, as in the channel fixture
iref_set ref_gate 0 1u
xref_diode ref_gate ref_gate aux aux sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_out iref ref_gate aux aux sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* control currents of the transconductor at +FS into ctlp and -FS into ctln, 4.8 uA +- 1.25 uA
ipos_set pos_gate 0 6.05u
xpos_diode pos_gate pos_gate aux aux sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpos_out ctlp pos_gate aux aux sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
ineg_set neg_gate 0 3.55u
xneg_diode neg_gate neg_gate aux aux sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xneg_out ctln neg_gate aux aux sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* DAC at mid code
vhigh high 0 {vdd}
rsel0 high sel0 10k
rsel1 high sel1 10k
rsel2 high sel2 10k
rsel3 high sel3 10k
rsel4 0 sel4 10k
rsel5 0 sel5 10k
rsel6 0 sel6 10k
rsel7 0 sel7 10k

* awake
rsleep 0 sleep 10k

* core, bias and the four buffers
xcore ctlp ctln outp qp outn qn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vbn vbnc nref sleep vdda 0 ustov_core
xbias iref nref vbp vbn vbnc sleep vdda 0 ustov_bias
xbufp outp php vbp vbn sleep vdda 0 ustov_buf
xbufqp qp qdp vbp vbn sleep vdda 0 ustov_buf
xbufn outn phn vbp vbn sleep vdda 0 ustov_buf
xbufqn qn qdn vbp vbn sleep vdda 0 ustov_buf

* flip-flop inputs of the loop logic
xfnp ckp php 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfpp ckp php vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xfnn ckn phn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfpn ckn phn vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xdnp dqp qdp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdpp dqp qdp vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xdnn dqn qdn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdpn dqn qdn vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86

* estimated wire loads outside the core
cwp ctlp 0 20f
cwn ctln 0 20f
cwhp php 0 6f
cwhn phn 0 6f
cwqp qdp 0 6f
cwqn qdn 0 6f

.control
set num_threads=1
save v(vdda) v(php) v(phn) v(ctlp) v(ctln)

* run from the operating point
tran 2n 7u

* set the threshold from the supply
meas tran vsup find v(vdda) at=1u
let half = vsup/2

* frequency of the ctlp ring at +FS over 15 periods
meas tran tpa when v(php)=$&half rise=4
meas tran tpb when v(php)=$&half rise=19
let fpos = 15/(tpb-tpa)/1e6
echo "f_pos_fs_mhz = $&fpos"

* frequency of the ctln ring at -FS over 15 periods
meas tran tna when v(phn)=$&half rise=4
meas tran tnb when v(phn)=$&half rise=19
let fneg = 15/(tnb-tna)/1e6
echo "f_neg_fs_mhz = $&fneg"

* report the span and the control voltages
let span = fpos - fneg
echo "vco_span_mhz = $&span"
meas tran ctl_pos_fs avg v(ctlp) from=$&tpa to=$&tpb
meas tran ctl_neg_fs avg v(ctln) from=$&tna to=$&tnb
.endc
.end
