* Ustov VCO start-up from sleep
.include $USTOV_CORNER
.include ../blocks/ustov_vco.spice
.include ../blocks/ustov_buf.spice

* supplies
vsup vdda 0 {vdd}
vaux aux 0 {vdd}

* sleep released at 500 ns
vsleep slp 0 pwl(0 {vdd} 500n {vdd} 501n 0)
rsleep slp sleep 10k

* mid-scale control current
iset pd 0 3.84u
xmd pd pd aux aux sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo ctl pd aux aux sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwctl ctl 0 20f

* buffer bias, copies of a gm tail unit and a DAC sink
ibp vbp 0 1.2u
xbpd vbp vbp aux aux sky130_fd_pr__pfet_01v8 w=40 l=16 ad=11.6 as=11.6 pd=80.58 ps=80.58
ibn aux vbn 0.24u
xbnd vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.44 as=0.44 pd=3.58 ps=3.58

* VCO and the buffers on its output and quadrature tap
xvco ctl ph quad sleep vdda 0 ustov_vco
xbuf ph out vbp vbn sleep vdda 0 ustov_buf
xbufq quad qout vbp vbn sleep vdda 0 ustov_buf

* flip-flop clock and data inputs and wires
xfn ck out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfp ck out aux aux sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
cw out 0 5f
xdn dq qout 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdp dq qout aux aux sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
cwq qout 0 5f

.control
set num_threads=1
save v(vdda) v(sleep) v(ph) v(out) v(ctl) i(vsup)

* run from sleep through release
tran 1n 5u
rusage trantime

* set thresholds from the supply
meas tran vsupply find v(vdda) at=100n
let half = vsupply/2
let low = 0.1*vsupply
let high = 0.9*vsupply

* check the output is quiet and the supply idle in sleep
meas tran out_sleep_min min v(out) from=50n to=490n
meas tran isleep avg i(vsup) from=200n to=490n
let sleep_na = -isleep*1e9
echo "vco_sleep_current_na = $&sleep_na"

* time the first full ring swing after release, the ring starts low
meas tran trel when v(sleep)=$&half fall=1
meas tran tring when v(ph)=$&high rise=1 from=$&trel
let ring = (tring-trel)*1e9
echo "ring_full_swing_ns = $&ring"

* time the first full buffer cycle, a fall below 10% then a rise above 90%
meas tran tlow when v(out)=$&low fall=1 from=$&trel
meas tran tfull when v(out)=$&high rise=1 from=$&tlow
let start = (tfull-trel)*1e9
echo "vco_start_ns = $&start"

* compare the first periods with later ones
meas tran te1 when v(out)=$&half rise=1 from=$&trel
meas tran te6 when v(out)=$&half rise=6 from=$&trel
meas tran te16 when v(out)=$&half rise=16 from=$&trel
let fearly = 5/(te6-te1)/1e6
let flate = 10/(te16-te6)/1e6
let ratio = fearly/flate
echo "f_early_mhz = $&fearly"
echo "f_late_mhz = $&flate"
echo "early_to_late = $&ratio"

* check that later cycles keep the full swing
meas tran ring_low min v(ph) from=$&te6 to=$&te16
meas tran ring_high max v(ph) from=$&te6 to=$&te16
meas tran out_low min v(out) from=$&te6 to=$&te16
meas tran out_high max v(out) from=$&te6 to=$&te16
let ring_swing = (ring_high-ring_low)/vsupply
let out_swing = (out_high-out_low)/vsupply
echo "ring_swing_of_supply = $&ring_swing"
echo "out_swing_of_supply = $&out_swing"
.endc
.end
