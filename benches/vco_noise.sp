Ustov VCO control-path noise

* supplies
vsup vdda 0 {vdd}
vref refsup 0 {vdd}

* reference current from its own supply
iset refdiode 0 1u
xmr1 refdiode refdiode refsup refsup sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr2 iref refdiode refsup refsup sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* inputs at mid-scale through 10 kOhm, noise referred to vinp
vinp_src inp_src 0 dc 0.4 ac 1
rinp inp_src vinp 10k
vinn_src inn_src 0 0.4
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

* front end, both rings held at their static operating point, four buffers on the bias lines
xbias iref nref vbp vbn vbnc sleep vdda 0 ustov_bias
xgm vinp vinn ctlp ctln vbp sleep vdda 0 ustov_gm
xdac sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ctlp ctln vbn vbnc nref sleep vdda 0 ustov_dac
xvcop ctlp outp qp sleep vdda 0 ustov_vco
xvcon ctln outn qn sleep vdda 0 ustov_vco
xbop outp phop vbp vbn sleep vdda 0 ustov_buf
xbqp qp phqp vbp vbn sleep vdda 0 ustov_buf
xbon outn phon vbp vbn sleep vdda 0 ustov_buf
xbqn qn phqn vbp vbn sleep vdda 0 ustov_buf
cwp ctlp 0 20f
cwn ctln 0 20f

* Referral ports carry no DC current. Each one sits across the drain and source of the
* devices read in its run, so a noise run referred to it gives their own drain-current noise.
ipctlp 0 ctlp dc 0 ac 1
ipctln 0 ctln dc 0 ac 1
ipup1 xvcop.vring xvcop.n1 dc 0 ac 1
ipup2 xvcop.vring xvcop.n2 dc 0 ac 1
ipup3 xvcop.vring xvcop.n3 dc 0 ac 1
ipup4 xvcop.vring qp dc 0 ac 1
ipup5 xvcop.vring xvcop.n5 dc 0 ac 1
ipup6 xvcop.vring xvcop.n6 dc 0 ac 1
ipup7 xvcop.vring outp dc 0 ac 1
ipun1 xvcon.vring xvcon.n1 dc 0 ac 1
ipun2 xvcon.vring xvcon.n2 dc 0 ac 1
ipun3 xvcon.vring xvcon.n3 dc 0 ac 1
ipun4 xvcon.vring qn dc 0 ac 1
ipun5 xvcon.vring xvcon.n5 dc 0 ac 1
ipun6 xvcon.vring xvcon.n6 dc 0 ac 1
ipun7 xvcon.vring outn dc 0 ac 1

.control
set num_threads=1
set nvt = msky130_fd_pr__nfet_05v0_nvt
set pfet = msky130_fd_pr__pfet_01v8

* solve the static operating point
op
if v(vdda) < 0.5
  echo "vco_noise: operating point failed, no supply"
  quit 1
end
echo "ctl_v = $&v(ctlp)"

* sum the diode current and conductance of the ctlp ring
let current = 0
let conductance = 0
foreach unit 1 2 3 4 5 6 7
  let current = current + @m.xvcop.xd{$unit}.msky130_fd_pr__nfet_05v0_nvt[id]
  let conductance = conductance + @m.xvcop.xd{$unit}.msky130_fd_pr__nfet_05v0_nvt[gm] + @m.xvcop.xd{$unit}.msky130_fd_pr__nfet_05v0_nvt[gds]
end
let value = current * 1e6
echo "ctl_current_ua = $&value"
let value = conductance * 1e6
echo "ctl_diode_gm_us = $&value"
if current < 1e-6
  echo "vco_noise: control current below 1 uA"
  quit 1
end

* Count all 14 control gates at a diode unit's capacitance, because the starving devices
* sit near triode at the static point and are saturated in a fall.
let gates = 14 * @m.xvcop.xd1.msky130_fd_pr__nfet_05v0_nvt[cgg]

* add the pair drain, the DAC switches and the wire on ctlp
let drains = abs(@m.xgm.xpn.msky130_fd_pr__pfet_01v8_lvt[cgd]) + @m.xgm.xpn.msky130_fd_pr__pfet_01v8_lvt[capbd] + 20e-15
foreach cell 0 1 2 3 4 5 6 7
  let drains = drains + abs(@m.xdac.xsp{$cell}.msky130_fd_pr__nfet_01v8[cgd]) + @m.xdac.xsp{$cell}.msky130_fd_pr__nfet_01v8[capbd]
end

* report the ctl pole
let pole = conductance / (2*pi*(gates + drains)) / 1e6
let value = (gates + drains) * 1e12
echo "ctl_cap_pf = $&value"
echo "ctl_pole_mhz = $&pole"

set diode_power = 0
set diode_high_power = 0
set starve_power = 0
set pullup_power = 0
foreach side p n

  * refer the diode units to vinp, integrated from 0.5 to 500 Hz on the default sparse solver
  noise v(ctlp, ctln) vinp_src dec 40 0.5 500 1
  let diode = $diode_power
  foreach unit 1 2 3 4 5 6 7
    let diode = diode + inoise_total.m.xvco{$side}.xd{$unit}.$nvt ^ 2
  end
  set diode_power = "$&diode"
  let unit_input = inoise_total.m.xvco{$side}.xd1.$nvt
  set unit_input = "$&unit_input"

  * the same diode units from 9 to 11 kHz, for the white floor
  noise v(ctlp, ctln) vinp_src lin 5 9k 11k 1
  let diode_high = $diode_high_power
  foreach unit 1 2 3 4 5 6 7
    let diode_high = diode_high + inoise_total.m.xvco{$side}.xd{$unit}.$nvt ^ 2
  end
  set diode_high_power = "$&diode_high"

  * find the volts at vinp for each ampere into ctl, from one diode unit
  noise v(ctlp, ctln) ipctl$side dec 40 0.5 500 1
  let unit_current = inoise_total.m.xvco{$side}.xd1.$nvt
  set unit_current = "$&unit_current"
  let referral = $unit_input / unit_current
  set referral = "$&referral"
  let gm_us = 1e6 / referral
  echo "vco_referral_gm_us_$side = $&gm_us"

  * sum this ring's control current
  let control = 0
  foreach unit 1 2 3 4 5 6 7
    let control = control + @m.xvco{$side}.xd{$unit}.msky130_fd_pr__nfet_05v0_nvt[id]
  end
  set control = "$&control"

  * A starving device sets the fall of one stage in seven, and only the falls scale as
  * 1/I, so its current noise i reads at ctl as i * I_ctl / (7 * I_unit). At the static
  * point the starving devices sit near triode, unlike in a fall, so each one takes the
  * noise of a diode unit, which has its size, gate voltage and current and is saturated.
  let weight = $control / (7 * @m.xvco{$side}.xd1.msky130_fd_pr__nfet_05v0_nvt[id])
  let starve = $starve_power + 7 * ($unit_current * weight * $referral) ^ 2
  set starve_power = "$&starve"

  * A pull-up noise current i moves its stage's trip by i / gm out of a fall swing dV, the
  * pull-up's Vsg at the static point, so it reads at ctl as i * I_ctl / (7 * gm * dV).
  foreach stage 1 2 3 4 5 6 7
    noise v(xvco{$side}.vring) ipu$side$stage dec 40 0.5 500 1
    let swing = abs(@m.xvco{$side}.xip{$stage}.msky130_fd_pr__pfet_01v8[vgs])
    let weight = $control / (7 * @m.xvco{$side}.xip{$stage}.msky130_fd_pr__pfet_01v8[gm] * swing)
    let pullup = $pullup_power + (inoise_total.m.xvco{$side}.xip{$stage}.$pfet * weight * $referral) ^ 2
    set pullup_power = "$&pullup"
  end
end

* report in uVrms at the input, the pull-ups apart from the control path
let value = sqrt($diode_power) * 1e6
echo "vco_noise_diode_uvrms = $&value"
let value = sqrt($diode_high_power / 2000) * 1e9
echo "vco_noise_diode_density_nv_10khz = $&value"
let value = sqrt($starve_power) * 1e6
echo "vco_noise_nstarve_uvrms = $&value"
let value = sqrt($diode_power + $starve_power) * 1e6
echo "vco_noise_uvrms = $&value"
let value = sqrt($pullup_power) * 1e6
echo "vco_noise_pullup_uvrms = $&value"
let value = sqrt($diode_power + $starve_power + $pullup_power) * 1e6
echo "vco_noise_with_pullups_uvrms = $&value"

.endc
.end
