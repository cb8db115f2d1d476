* Ustov VCO open-loop span
.include blocks/ustov_bias.spice
.include blocks/ustov_gm.spice
.include blocks/ustov_dac.spice
.include blocks/ustov_vco.spice
.include blocks/ustov_buf.spice
.include blocks/ustov_core.spice

* supplies
vsup vdda 0 {vdd}
vaux aux 0 {vdd}

* reference currents from their own supply
* Two diode units of the outputs' size, so that each copy gets 1 uA, as the channel's fixture gives its pin.
iset refdiode 0 2u
xmr0 refdiode refdiode aux aux sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr1 refdiode refdiode aux aux sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmra irefa_src refdiode aux aux sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrb irefb_src refdiode aux aux sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* each copy's reference current, sensed at its iref pin
vpina irefa_src irefa 0
vpinb irefb_src irefb 0

* inputs through 10 kOhm, copy a at +FS, copy b at -FS
vhi hi_src 0 0.6
vlo lo_src 0 0.2
rinpa hi_src vinpa 10k
rinna lo_src vinna 10k
rinpb lo_src vinpb 10k
rinnb hi_src vinnb 10k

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

* copy a
xbiasa irefa nrefa vbpa vbna vbnca sleep vdda 0 ustov_bias
xgma vinpa vinna ctlpa ctlna vbpa sleep vdda 0 ustov_gm
xcorea ctlpa ctlna vcopa vcqpa vcona vcqna sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vbna vbnca nrefa
+ sleep vdda 0 ustov_core
xbufpa vcopa phpa vbpa vbna sleep vdda 0 ustov_buf
xbufqpa vcqpa qdpa vbpa vbna sleep vdda 0 ustov_buf
xbufna vcona phna vbpa vbna sleep vdda 0 ustov_buf
xbufqna vcqna qdna vbpa vbna sleep vdda 0 ustov_buf

* copy b
xbiasb irefb nrefb vbpb vbnb vbncb sleep vdda 0 ustov_bias
xgmb vinpb vinnb ctlpb ctlnb vbpb sleep vdda 0 ustov_gm
xcoreb ctlpb ctlnb vcopb vcqpb vconb vcqnb sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vbnb vbncb nrefb
+ sleep vdda 0 ustov_core
xbufpb vcopb phpb vbpb vbnb sleep vdda 0 ustov_buf
xbufqpb vcqpb qdpb vbpb vbnb sleep vdda 0 ustov_buf
xbufnb vconb phnb vbpb vbnb sleep vdda 0 ustov_buf
xbufqnb vcqnb qdnb vbpb vbnb sleep vdda 0 ustov_buf

* estimated wire loads, as ustov_channel places them
cwpa ctlpa 0 20f
cwna ctlna 0 20f
cwpb ctlpb 0 20f
cwnb ctlnb 0 20f
cwvpa vcopa 0 3f
cwvqpa vcqpa 0 3f
cwvna vcona 0 3f
cwvqna vcqna 0 3f
cwvpb vcopb 0 3f
cwvqpb vcqpb 0 3f
cwvnb vconb 0 3f
cwvqnb vcqnb 0 3f
cwhpa phpa 0 6f
cwhna phna 0 6f
cwhpb phpb 0 6f
cwhnb phnb 0 6f
cwqpa qdpa 0 6f
cwqna qdna 0 6f
cwqpb qdpb 0 6f
cwqnb qdnb 0 6f

* flip-flop clock inputs
xfnpa ckpa phpa 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfppa ckpa phpa vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xfnna ckna phna 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfpna ckna phna vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xfnpb ckpb phpb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfppb ckpb phpb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xfnnb cknb phnb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfpnb cknb phnb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86

* flip-flop data inputs of the quadrature taps
xdnpa dqpa qdpa 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdppa dqpa qdpa vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xdnna dqna qdna 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdpna dqna qdna vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xdnpb dqpb qdpb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdppb dqpb qdpb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xdnnb dqnb qdnb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdpnb dqnb qdnb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86

.control
set num_threads=1
save v(vdda) v(phpa) v(phpb) v(ctlpa) v(ctlpb) v(vbpa) v(vbpb) i(vpina) i(vpinb)

* run both copies from the operating point
tran 2n 7u
rusage trantime

* set the threshold from the supply
meas tran vsup find v(vdda) at=1u
let half = vsup/2

* frequency at +FS over 15 periods
meas tran tpa when v(phpa)=$&half rise=4
meas tran tpb when v(phpa)=$&half rise=19
let fpos = 15/(tpb-tpa)/1e6
echo "f_pos_fs_mhz = $&fpos"

* frequency at -FS over 15 periods
meas tran tna when v(phpb)=$&half rise=4
meas tran tnb when v(phpb)=$&half rise=19
let fneg = 15/(tnb-tna)/1e6
echo "f_neg_fs_mhz = $&fneg"

* report the span and the control voltages
let span = fpos - fneg
echo "vco_span_mhz = $&span"
meas tran ctl_pos_fs avg v(ctlpa) from=$&tpa to=$&tpb
meas tran ctl_neg_fs avg v(ctlpb) from=$&tna to=$&tnb

* current into each copy's iref pin over its span period
meas tran ipin_a avg i(vpina) from=$&tpa to=$&tpb
meas tran ipin_b avg i(vpinb) from=$&tna to=$&tnb
let iref_a = ipin_a*1e6
let iref_b = ipin_b*1e6
echo "iref_a_ua = $&iref_a"
echo "iref_b_ua = $&iref_b"
.endc
.end
