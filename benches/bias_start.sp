Ustov bias start-up from sleep

* supplies
vsup vdda 0 {vdd}
vaux aux 0 {vdd}
vpin auxpin 0 {vdd}

* iref from its own supply through a PMOS mirror, the output side on its own supply
iset ref_gate 0 1u
xref_diode ref_gate ref_gate aux aux sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_out iref ref_gate auxpin auxpin sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mid-scale input through 10 kOhm
vin in_src 0 0.4
rinp in_src vinp 10k
rinn in_src vinn 10k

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

* asleep from power-up, released at 10 us with a 1 ns edge
vsleep sleep_src 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
rsleep sleep_src sleep 1k

* front end with its VCO control loads and the four buffers on the bias lines
xbias iref nref vbp vbn vbnc sleep vdda 0 ustov_bias
xgm vinp vinn ctlp ctln vbp sleep vdda 0 ustov_gm
xdac sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ctlp ctln vbn vbnc nref sleep vdda 0 ustov_dac
xvcop ctlp outp qp sleep vdda 0 ustov_vco
xvcon ctln outn qn sleep vdda 0 ustov_vco
xbop outp phop vbp vbn sleep vdda 0 ustov_buf
xbqp qp phqp vbp vbn sleep vdda 0 ustov_buf
xbon outn phon vbp vbn sleep vdda 0 ustov_buf
xbqn qn phqn vbp vbn sleep vdda 0 ustov_buf

* estimated wire loads, as in the channel
cw_ctlp ctlp 0 20f
cw_ctln ctln 0 20f
cw_vbp vbp 0 40f
cw_vbn vbn 0 40f
cw_vbnc vbnc 0 30f
cw_nref nref 0 20f
cw_phop phop 0 8f
cw_phqp phqp 0 8f
cw_phon phon 0 8f
cw_phqn phqn 0 8f

.control
set num_threads=1
save v(vbp) v(vbn) v(vbnc) v(nref) v(sleep) v(xbias.boost) i(vsup) i(vpin)

* from sleep through release and on until the bias has long settled
tran 20n 60u

* currents in sleep, after the power-up edge has died away
meas tran sleep_supply avg i(vsup) from=8u to=10u
meas tran sleep_pin avg i(vpin) from=8u to=10u
let sleep_vdda_na = -sleep_supply*1e9
let sleep_iref_na = -sleep_pin*1e9
echo "sleep_vdda_na = $&sleep_vdda_na"
echo "sleep_iref_na = $&sleep_iref_na"

* end values, and a check that they no longer move
meas tran vbp_end avg v(vbp) from=55u to=60u
meas tran vbn_end avg v(vbn) from=55u to=60u
meas tran vbnc_end avg v(vbnc) from=55u to=60u
meas tran nref_end avg v(nref) from=55u to=60u
meas tran vbp_late avg v(vbp) from=45u to=50u
meas tran vbp_lowest min v(vbp) from=10u to=60u
meas tran awake_supply avg i(vsup) from=55u to=60u
meas tran awake_pin avg i(vpin) from=55u to=60u
meas tran boost_end avg v(xbias.boost) from=55u to=60u
let drift_mv = 1000*abs(vbp_late - vbp_end)
let undershoot_mv = 1000*(vbp_end - vbp_lowest)
let awake_vdda_ua = -awake_supply*1e6
let awake_iref_ua = -awake_pin*1e6
echo "vbp_drift_mv = $&drift_mv"
echo "vbp_undershoot_mv = $&undershoot_mv"
echo "awake_vdda_ua = $&awake_vdda_ua"
echo "awake_iref_ua = $&awake_iref_ua"
echo "vbp_end_v = $&vbp_end"
echo "vbn_end_v = $&vbn_end"
echo "vbnc_end_v = $&vbnc_end"
echo "nref_end_v = $&nref_end"
echo "boost_end_v = $&boost_end"

* last time each line leaves a 5 mV band around its end value
let dev_vbp = abs(v(vbp) - vbp_end)
let dev_vbn = abs(v(vbn) - vbn_end)
let dev_vbnc = abs(v(vbnc) - vbnc_end)
let dev_nref = abs(v(nref) - nref_end)
meas tran trel when v(sleep)=0.9 fall=1
meas tran t_vbp when dev_vbp=0.005 cross=last
meas tran t_vbn when dev_vbn=0.005 cross=last
meas tran t_vbnc when dev_vbnc=0.005 cross=last
meas tran t_nref when dev_nref=0.005 cross=last
let vbp_us = (t_vbp - trel)*1e6
let vbn_us = (t_vbn - trel)*1e6
let vbnc_us = (t_vbnc - trel)*1e6
let nref_us = (t_nref - trel)*1e6
echo "vbp_settle_us = $&vbp_us"
echo "vbn_settle_us = $&vbn_us"
echo "vbnc_settle_us = $&vbnc_us"
echo "nref_settle_us = $&nref_us"
let slowest = vbp_us
let slowest = (slowest + vbn_us + abs(slowest - vbn_us))/2
let slowest = (slowest + vbnc_us + abs(slowest - vbnc_us))/2
let slowest = (slowest + nref_us + abs(slowest - nref_us))/2

* A bias that stayed in its zero-current state would also sit still, and a boost
* left on would hold vbp low, so the figure is given only when neither happened.
let started = awake_vdda_ua gt 5
let released = boost_end lt 0.1
if started
  if released
    echo "bias_start_us = $&slowest"
  else
    echo "bias_start: the wake boost is still on at the end, so vbp is not the mirror's own"
  end
else
  echo "bias_start: the front end draws $&awake_vdda_ua uA awake, so the bias never started"
end
.endc
.end
