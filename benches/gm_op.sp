Ustov transconductor operating point

* supplies
vsup vdda 0 {vdd}
vref refsup 0 {vdd}

* reference current from its own supply
iset refdiode 0 1u
xmr1 refdiode refdiode refsup refsup sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr2 iref refdiode refsup refsup sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* inputs through 10 kOhm, set per case
vinp_src inp_src 0 0.4
rinp inp_src vinp 10k
vinn_src inn_src 0 0.4
rinn inn_src vinn 10k

* DAC selects through 10 kOhm, set per case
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
cwp ctlp 0 20f
cwn ctln 0 20f

.control
set num_threads=1

* read the supply
op
let supply = v(vdda)
set supply = "$&supply"
echo "supply_v = $supply"

* Mid-scale first, then vinp low or high at 150% FS with the DAC at mid code
* or at the end code that the closed loop holds under that overdrive.
set names = ( mid low_mid high_mid low_end high_end )
set pins_p = ( 0.4 0.1 0.7 0.1 0.7 )
set pins_n = ( 0.4 0.7 0.1 0.7 0.1 )
set codes = ( 4 4 4 0 8 )
set worst = 10

foreach k 1 2 3 4 5
  set name = $names[$k]
  set code = $codes[$k]

  * set the pins and the DAC code, the first code cells on ctlp
  alter vinp_src dc = $pins_p[$k]
  alter vinn_src dc = $pins_n[$k]
  foreach j 0 1 2 3 4 5 6 7
    if $j lt $code
      alter vsel$j dc = $supply
    else
      alter vsel$j dc = 0
    end
  end
  op

  * tail headroom, one unit a side
  let tail_p_vsd = v(vdda) - v(xgm.sp)
  let tail_n_vsd = v(vdda) - v(xgm.sn)
  let tail_p_vdsat = abs(@m.xgm.xtp1.msky130_fd_pr__pfet_01v8[vdsat])
  let tail_n_vdsat = abs(@m.xgm.xtn1.msky130_fd_pr__pfet_01v8[vdsat])
  let tail_p_margin = tail_p_vsd - tail_p_vdsat
  let tail_n_margin = tail_n_vsd - tail_n_vdsat
  let tail_p_ua = abs(@m.xgm.xtp1.msky130_fd_pr__pfet_01v8[id] + @m.xgm.xtp2.msky130_fd_pr__pfet_01v8[id] + @m.xgm.xtp3.msky130_fd_pr__pfet_01v8[id] + @m.xgm.xtp4.msky130_fd_pr__pfet_01v8[id] + @m.xgm.xtp5.msky130_fd_pr__pfet_01v8[id] + @m.xgm.xtp6.msky130_fd_pr__pfet_01v8[id])*1e6
  let tail_n_ua = abs(@m.xgm.xtn1.msky130_fd_pr__pfet_01v8[id] + @m.xgm.xtn2.msky130_fd_pr__pfet_01v8[id] + @m.xgm.xtn3.msky130_fd_pr__pfet_01v8[id] + @m.xgm.xtn4.msky130_fd_pr__pfet_01v8[id] + @m.xgm.xtn5.msky130_fd_pr__pfet_01v8[id] + @m.xgm.xtn6.msky130_fd_pr__pfet_01v8[id])*1e6

  * pair headroom, xpp drains into ctln and xpn into ctlp
  let pair_p_vsd = v(xgm.sp) - v(ctln)
  let pair_n_vsd = v(xgm.sn) - v(ctlp)
  let pair_p_vdsat = abs(@m.xgm.xpp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let pair_n_vdsat = abs(@m.xgm.xpn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let pair_p_margin = pair_p_vsd - pair_p_vdsat
  let pair_n_margin = pair_n_vsd - pair_n_vdsat
  let pair_p_ua = abs(@m.xgm.xpp.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
  let pair_n_ua = abs(@m.xgm.xpn.msky130_fd_pr__pfet_01v8_lvt[id])*1e6

  * fixed sink headroom, each sink above its degeneration
  let sink_p_margin = @m.xgm.xkp.msky130_fd_pr__nfet_01v8[vds] - @m.xgm.xkp.msky130_fd_pr__nfet_01v8[vdsat]
  let sink_n_margin = @m.xgm.xkn.msky130_fd_pr__nfet_01v8[vds] - @m.xgm.xkn.msky130_fd_pr__nfet_01v8[vdsat]
  let sink_p_ua = @m.xgm.xkp.msky130_fd_pr__nfet_01v8[id]*1e6
  let sink_n_ua = @m.xgm.xkn.msky130_fd_pr__nfet_01v8[id]*1e6

  * DAC headroom, cell 0 steered to ctlp and cell 7 to ctln whenever both sides hold cells
  let cascode_0 = @m.xdac.xcc0.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xcc0.msky130_fd_pr__nfet_01v8[vdsat]
  let cascode_7 = @m.xdac.xcc7.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xcc7.msky130_fd_pr__nfet_01v8[vdsat]
  let sink_0 = @m.xdac.xcs0.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xcs0.msky130_fd_pr__nfet_01v8[vdsat]
  let sink_7 = @m.xdac.xcs7.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xcs7.msky130_fd_pr__nfet_01v8[vdsat]
  let dac_cascode_margin = (cascode_0 + cascode_7 - abs(cascode_0 - cascode_7))/2
  let dac_sink_margin = (sink_0 + sink_7 - abs(sink_0 - sink_7))/2

  * reference units, every one alike
  let ref_cascode_margin = @m.xdac.xrc0.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xrc0.msky130_fd_pr__nfet_01v8[vdsat]
  let ref_sink_margin = @m.xdac.xrs0.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xrs0.msky130_fd_pr__nfet_01v8[vdsat]
  let unit_ua = @m.xdac.xrs0.msky130_fd_pr__nfet_01v8[id]*1e6

  * print the case
  echo "vbp_$name = $&v(vbp)"
  echo "vbn_$name = $&v(vbn)"
  echo "nref_$name = $&v(nref)"
  echo "source_p_$name = $&v(xgm.sp)"
  echo "source_n_$name = $&v(xgm.sn)"
  echo "ctlp_$name = $&v(ctlp)"
  echo "ctln_$name = $&v(ctln)"
  echo "tail_p_ua_$name = $&tail_p_ua"
  echo "tail_n_ua_$name = $&tail_n_ua"
  echo "pair_p_ua_$name = $&pair_p_ua"
  echo "pair_n_ua_$name = $&pair_n_ua"
  echo "unit_ua_$name = $&unit_ua"
  echo "sink_p_ua_$name = $&sink_p_ua"
  echo "sink_n_ua_$name = $&sink_n_ua"
  echo "tail_p_vsd_$name = $&tail_p_vsd"
  echo "tail_p_vdsat_$name = $&tail_p_vdsat"
  echo "tail_p_margin_$name = $&tail_p_margin"
  echo "tail_n_vsd_$name = $&tail_n_vsd"
  echo "tail_n_vdsat_$name = $&tail_n_vdsat"
  echo "tail_n_margin_$name = $&tail_n_margin"
  echo "pair_p_vsd_$name = $&pair_p_vsd"
  echo "pair_p_vdsat_$name = $&pair_p_vdsat"
  echo "pair_p_margin_$name = $&pair_p_margin"
  echo "pair_n_vsd_$name = $&pair_n_vsd"
  echo "pair_n_vdsat_$name = $&pair_n_vdsat"
  echo "pair_n_margin_$name = $&pair_n_margin"
  echo "sink_p_margin_$name = $&sink_p_margin"
  echo "sink_n_margin_$name = $&sink_n_margin"
  echo "dac_cascode_margin_$name = $&dac_cascode_margin"
  echo "dac_sink_margin_$name = $&dac_sink_margin"
  echo "ref_cascode_margin_$name = $&ref_cascode_margin"
  echo "ref_sink_margin_$name = $&ref_sink_margin"

  * Carry the smallest margin in a shell variable, because each op opens a new plot.
  let worst = $worst
  foreach margin tail_p_margin tail_n_margin pair_p_margin pair_n_margin sink_p_margin sink_n_margin dac_cascode_margin dac_sink_margin ref_cascode_margin ref_sink_margin
    let worst = (worst + $margin - abs(worst - $margin))/2
  end
  set worst = "$&worst"
end

* The chain closes when every device above keeps Vds beyond Vdsat.
let worst = $worst
let closes = worst gt 0
echo "headroom_min_v = $&worst"
echo "headroom_closes = $&closes"
.endc
.end
