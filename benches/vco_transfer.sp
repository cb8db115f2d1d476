Ustov VCO transfer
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

* Control currents step through five levels from -1.5 to +1.5 times the 1.25 uA of full scale
* about 4.8 uA, one level every 2.4 us after a 0.8 us start. The rings take opposite levels, as
* the transconductor drives them.
.param step=2.4u start=0.8u mid=4.8u fs=1.25u
ipos_set pos_gate 0 pwl(0 {mid - 1.5*fs} {start + step} {mid - 1.5*fs} {start + step + 10n} {mid - 0.75*fs}
+ {start + 2*step} {mid - 0.75*fs} {start + 2*step + 10n} {mid}
+ {start + 3*step} {mid} {start + 3*step + 10n} {mid + 0.75*fs}
+ {start + 4*step} {mid + 0.75*fs} {start + 4*step + 10n} {mid + 1.5*fs})
ineg_set neg_gate 0 pwl(0 {mid + 1.5*fs} {start + step} {mid + 1.5*fs} {start + step + 10n} {mid + 0.75*fs}
+ {start + 2*step} {mid + 0.75*fs} {start + 2*step + 10n} {mid}
+ {start + 3*step} {mid} {start + 3*step + 10n} {mid - 0.75*fs}
+ {start + 4*step} {mid - 0.75*fs} {start + 4*step + 10n} {mid - 1.5*fs})
xpos_diode pos_gate pos_gate aux aux sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpos_out pos_drain pos_gate aux aux sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xneg_diode neg_gate neg_gate aux aux sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xneg_out neg_drain neg_gate aux aux sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* meters on the bench's feeds
vmeter_p pos_drain ctlp 0
vmeter_n neg_drain ctln 0

* DAC at mid code, cells 0 to 3 on ctlp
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

* estimated wire loads outside the core, as the channel carries them
* The ring outputs carry the channel's 3 fF too, because a few fF on a ring node moves K by percents.
cwp ctlp 0 20f
cwn ctln 0 20f
cwop outp 0 3f
cwoq qp 0 3f
cwon outn 0 3f
cwnq qn 0 3f
cwhp php 0 6f
cwhn phn 0 6f
cwqp qdp 0 6f
cwqn qdn 0 6f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell rm -f vco_transfer.txt
save v(vdda) v(php) v(phn) v(qdp) v(qdn) vmeter_p#branch vmeter_n#branch

* run the five levels from the operating point
tran 2n 12.8u
if length(time) < 100
  echo "vco_transfer: the transient stopped early"
  quit 1
end
let feed_p = vmeter_p#branch
let feed_n = vmeter_n#branch
wrdata vco_transfer.txt v(vdda) v(php) v(phn) v(qdp) v(qdn) feed_p feed_n
let points = length(time)
echo "vco_transfer_points = $&points"
.endc
.end
