Ustov DAC unit currents
.include blocks/ustov_vco.spice
.include blocks/ustov_dac.spice
.include blocks/ustov_core.spice
.include blocks/ustov_bias.spice

* supplies
vsup vdda 0 {vdd}
vaux aux 0 {vdd}

* iref from its own supply, as in the channel fixture
iref_set ref_gate 0 1u
xref_diode ref_gate ref_gate aux aux sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_out iref ref_gate aux aux sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* both control nodes held at their working voltage, which the command sets from vco_noise
.param ctl_hold=0.49
vhold_p ctlp 0 {ctl_hold}
vhold_n ctln 0 {ctl_hold}

* DAC selects through 10 kOhm, set per cell
vsel0 s0 0 0
vsel1 s1 0 0
vsel2 s2 0 0
vsel3 s3 0 0
vsel4 s4 0 0
vsel5 s5 0 0
vsel6 s6 0 0
vsel7 s7 0 0
rsel0 s0 sel0 10k
rsel1 s1 sel1 10k
rsel2 s2 sel2 10k
rsel3 s3 sel3 10k
rsel4 s4 sel4 10k
rsel5 s5 sel5 10k
rsel6 s6 sel6 10k
rsel7 s7 sel7 10k

* awake
rsleep 0 sleep 10k

* core and bias
xcore ctlp ctln outp qp outn qn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vbn vbnc nref sleep vdda 0 ustov_core
xbias iref nref vbp vbn vbnc sleep vdda 0 ustov_bias

.control
set num_threads=1

* every cell on ctln first
op
if v(vdda) < 0.5
  echo "dac_units: operating point failed, no supply"
  quit 1
end
let supply = v(vdda)
set supply = "$&supply"
let base_p = -vhold_p#branch
let base_n = -vhold_n#branch
set base_p = "$&base_p"
set base_n = "$&base_n"

* move one cell at a time onto ctlp, and read it from both sides
* Each op opens a new plot, so the first point is carried in shell variables.
foreach cell 0 1 2 3 4 5 6 7
  alter vsel$cell dc = $supply
  op
  let gain_p = -vhold_p#branch - $base_p
  let loss_n = $base_n + vhold_n#branch
  let unit = (gain_p + loss_n) / 2 * 1e6
  echo "dac_unit_ua_$cell = $&unit"
  let split = (gain_p - loss_n) * 1e9
  echo "dac_unit_split_na_$cell = $&split"
  alter vsel$cell dc = 0
end
.endc
.end
