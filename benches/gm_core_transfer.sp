Ustov transconductor static transfer into the drawn core

* supplies
vsup vdda 0 {vdd}
vref refsup 0 {vdd}

* reference current from its own supply
iset refdiode 0 1u
xmr1 refdiode refdiode refsup refsup sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr2 iref refdiode refsup refsup sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* differential generator about 0.4 V, each pin through 10 kOhm
vdiff diff 0 0
binp inp_src 0 v = 0.4 + v(diff)/2
binn inn_src 0 v = 0.4 - v(diff)/2
rinp inp_src vinp 10k
rinn inn_src vinn 10k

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

* front end into the drawn core, whose DAC reference units set the bias as in the channel,
* and the four buffers on the bias lines
xbias iref nref vbp vbn vbnc sleep vdda 0 ustov_bias
xgm vinp vinn ctlp ctln vbp sleep vdda 0 ustov_gm
xcore ctlp ctln outp qp outn qn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vbn vbnc nref sleep vdda 0 ustov_core
xbop outp phop vbp vbn sleep vdda 0 ustov_buf
xbqp qp phqp vbp vbn sleep vdda 0 ustov_buf
xbon outn phon vbp vbn sleep vdda 0 ustov_buf
xbqn qn phqn vbp vbn sleep vdda 0 ustov_buf
cwp ctlp 0 20f
cwn ctln 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell rm -f transfer.txt

* sweep +-90% FS in 2.5% FS steps
save v(diff) @m.xgm.xpp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xgm.xpn.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xgm.xtp1.msky130_fd_pr__pfet_01v8[id] @m.xgm.xtp2.msky130_fd_pr__pfet_01v8[id] @m.xgm.xtp3.msky130_fd_pr__pfet_01v8[id] @m.xgm.xtp4.msky130_fd_pr__pfet_01v8[id] @m.xgm.xtp5.msky130_fd_pr__pfet_01v8[id] @m.xgm.xtp6.msky130_fd_pr__pfet_01v8[id]
save @m.xgm.xtn1.msky130_fd_pr__pfet_01v8[id] @m.xgm.xtn2.msky130_fd_pr__pfet_01v8[id] @m.xgm.xtn3.msky130_fd_pr__pfet_01v8[id] @m.xgm.xtn4.msky130_fd_pr__pfet_01v8[id] @m.xgm.xtn5.msky130_fd_pr__pfet_01v8[id] @m.xgm.xtn6.msky130_fd_pr__pfet_01v8[id]
save @m.xgm.xkp.msky130_fd_pr__nfet_01v8[id] @m.xgm.xkn.msky130_fd_pr__nfet_01v8[id]
dc vdiff -0.36 0.36 0.01

* The transconductor's current into each control node is its pair drain less its fixed sink,
* read from its own devices, because the drawn core's devices carry no schematic names.
let ctlp_gm = abs(@m.xgm.xpn.msky130_fd_pr__pfet_01v8_lvt[id]) - @m.xgm.xkp.msky130_fd_pr__nfet_01v8[id]
let ctln_gm = abs(@m.xgm.xpp.msky130_fd_pr__pfet_01v8_lvt[id]) - @m.xgm.xkn.msky130_fd_pr__nfet_01v8[id]
let diff_current = ctlp_gm - ctln_gm
let tail_p = abs(@m.xgm.xtp1.msky130_fd_pr__pfet_01v8[id] + @m.xgm.xtp2.msky130_fd_pr__pfet_01v8[id] + @m.xgm.xtp3.msky130_fd_pr__pfet_01v8[id] + @m.xgm.xtp4.msky130_fd_pr__pfet_01v8[id] + @m.xgm.xtp5.msky130_fd_pr__pfet_01v8[id] + @m.xgm.xtp6.msky130_fd_pr__pfet_01v8[id])
let tail_n = abs(@m.xgm.xtn1.msky130_fd_pr__pfet_01v8[id] + @m.xgm.xtn2.msky130_fd_pr__pfet_01v8[id] + @m.xgm.xtn3.msky130_fd_pr__pfet_01v8[id] + @m.xgm.xtn4.msky130_fd_pr__pfet_01v8[id] + @m.xgm.xtn5.msky130_fd_pr__pfet_01v8[id] + @m.xgm.xtn6.msky130_fd_pr__pfet_01v8[id])
let input = v(diff)
wrdata transfer.txt input diff_current tail_p tail_n ctlp_gm ctln_gm
let points = length(input)
echo "transfer_points = $&points"
.endc
.end
