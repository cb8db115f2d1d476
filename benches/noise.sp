Ustov transconductor and DAC noise

* supplies
vsup vdda 0 {vdd}
vref refsup 0 {vdd}

* reference current from its own supply
iset refdiode 0 1u
xmr1 refdiode refdiode refsup refsup sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr2 iref refdiode refsup refsup sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* inputs through 10 kOhm, noise referred to vinp
vinp_src inp_src 0 dc 0.4 ac 1
rinp inp_src vinp 10k
vinn_src inn_src 0 0.4
rinn inn_src vinn 10k

* DAC selects through 10 kOhm, set per code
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

* output, the difference of the currents into the two control loads, read as each
* control voltage times its load conductance; the gains are set per code
ep dout dmid ctlp 0 1
en dmid 0 ctln 0 -1

.control
set num_threads=1
op
let supply = v(vdda)
set supply = "$&supply"
set worst = 0

* Bias noise cancels between the sides only at code 4, so take the worst of 4, 6 and 8.
foreach code 4 6 8
  foreach j 0 1 2 3 4 5 6 7
    if $j lt $code
      alter vsel$j dc = $supply
    else
      alter vsel$j dc = 0
    end
  end

  * Measure each load conductance from two operating points 20 mV apart. The VCO takes
  * its starving current from the control voltage, so a noise current counts by the
  * current it drives into the load, and the two sides differ away from code 4.
  foreach step 0.39 0.41
    alter vinp_src dc = $step
    op
    let load_p = abs(@m.xgm.xpn.msky130_fd_pr__pfet_01v8_lvt[id]) - @m.xgm.xkp.msky130_fd_pr__nfet_01v8[id] - (@m.xdac.xsp0.msky130_fd_pr__nfet_01v8[id] + @m.xdac.xsp1.msky130_fd_pr__nfet_01v8[id] + @m.xdac.xsp2.msky130_fd_pr__nfet_01v8[id] + @m.xdac.xsp3.msky130_fd_pr__nfet_01v8[id] + @m.xdac.xsp4.msky130_fd_pr__nfet_01v8[id] + @m.xdac.xsp5.msky130_fd_pr__nfet_01v8[id] + @m.xdac.xsp6.msky130_fd_pr__nfet_01v8[id] + @m.xdac.xsp7.msky130_fd_pr__nfet_01v8[id])
    let load_n = abs(@m.xgm.xpp.msky130_fd_pr__pfet_01v8_lvt[id]) - @m.xgm.xkn.msky130_fd_pr__nfet_01v8[id] - (@m.xdac.xsn0.msky130_fd_pr__nfet_01v8[id] + @m.xdac.xsn1.msky130_fd_pr__nfet_01v8[id] + @m.xdac.xsn2.msky130_fd_pr__nfet_01v8[id] + @m.xdac.xsn3.msky130_fd_pr__nfet_01v8[id] + @m.xdac.xsn4.msky130_fd_pr__nfet_01v8[id] + @m.xdac.xsn5.msky130_fd_pr__nfet_01v8[id] + @m.xdac.xsn6.msky130_fd_pr__nfet_01v8[id] + @m.xdac.xsn7.msky130_fd_pr__nfet_01v8[id])
    set current_p_$step = "$&load_p"
    set current_n_$step = "$&load_n"
    set voltage_p_$step = "$&v(ctlp)"
    set voltage_n_$step = "$&v(ctln)"
  end
  alter vinp_src dc = 0.4
  let conductance_p = ($current_p_0.41 - $current_p_0.39)/($voltage_p_0.41 - $voltage_p_0.39)*1e6
  let conductance_n = ($current_n_0.41 - $current_n_0.39)/($voltage_n_0.41 - $voltage_n_0.39)*1e6
  echo "load_p_us_code$code = $&conductance_p"
  echo "load_n_us_code$code = $&conductance_n"
  let gain_n = -conductance_n
  alter ep gain = $&conductance_p
  alter en gain = $&gain_n

  * integrate 0.5 to 500 Hz, then 9 to 11 kHz for the white floor, input-referred, on the default sparse solver
  foreach band 500 11000
    if $band eq 500
      noise v(dout) vinp_src dec 40 0.5 500 1
    else
      noise v(dout) vinp_src lin 5 9k 11k 1
    end

    * sum each group
    let tails = 0
    foreach dev xtp1.msky130_fd_pr__pfet_01v8 xtp2.msky130_fd_pr__pfet_01v8 xtp3.msky130_fd_pr__pfet_01v8 xtp4.msky130_fd_pr__pfet_01v8 xtn1.msky130_fd_pr__pfet_01v8 xtn2.msky130_fd_pr__pfet_01v8
      let tails = tails + inoise_total.m.xgm.$dev ^ 2
    end
    foreach dev xtn3.msky130_fd_pr__pfet_01v8 xtn4.msky130_fd_pr__pfet_01v8 xtp5.msky130_fd_pr__pfet_01v8 xtn5.msky130_fd_pr__pfet_01v8 xtp6.msky130_fd_pr__pfet_01v8 xtn6.msky130_fd_pr__pfet_01v8
      let tails = tails + inoise_total.m.xgm.$dev ^ 2
    end
    let pair = inoise_total.m.xgm.xpp.msky130_fd_pr__pfet_01v8_lvt^2 + inoise_total.m.xgm.xpn.msky130_fd_pr__pfet_01v8_lvt^2
    let gm_rest = inoise_total.m.xgm.xsip.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xgm.xsin.msky130_fd_pr__nfet_01v8^2 + inoise_total.m.xgm.xoff.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xgm.xkoff.msky130_fd_pr__nfet_01v8^2
    let poly = 0
    foreach part xr1.rbody xr1.rhead xr2.rbody xr2.rhead xr3.rbody xr3.rhead xr4.rbody xr4.rhead xr5.rbody xr5.rhead xr6.rbody xr6.rhead
      let poly = poly + inoise_total_r.xgm.$part ^ 2
    end
    let sinks = inoise_total.m.xgm.xkp.msky130_fd_pr__nfet_01v8^2 + inoise_total.m.xgm.xkn.msky130_fd_pr__nfet_01v8^2
    foreach part xrkp1.rbody xrkp1.rhead xrkp2.rbody xrkp2.rhead xrkn1.rbody xrkn1.rhead xrkn2.rbody xrkn2.rhead
      let sinks = sinks + inoise_total_r.xgm.$part ^ 2
    end
    let sink_bias = inoise_total.m.xgm.xkq.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xgm.xkd.msky130_fd_pr__nfet_01v8^2
    foreach part xrkd1.rbody xrkd1.rhead xrkd2.rbody xrkd2.rhead
      let sink_bias = sink_bias + inoise_total_r.xgm.$part ^ 2
    end
    let cells = 0
    foreach dev xcs0.msky130_fd_pr__nfet_01v8 xcc0.msky130_fd_pr__nfet_01v8 xsp0.msky130_fd_pr__nfet_01v8 xsn0.msky130_fd_pr__nfet_01v8 xia0.msky130_fd_pr__pfet_01v8 xib0.msky130_fd_pr__nfet_01v8
      let cells = cells + inoise_total.m.xdac.$dev ^ 2
    end
    foreach dev xic0.msky130_fd_pr__pfet_01v8 xid0.msky130_fd_pr__nfet_01v8 xcs1.msky130_fd_pr__nfet_01v8 xcc1.msky130_fd_pr__nfet_01v8 xsp1.msky130_fd_pr__nfet_01v8 xsn1.msky130_fd_pr__nfet_01v8
      let cells = cells + inoise_total.m.xdac.$dev ^ 2
    end
    foreach dev xia1.msky130_fd_pr__pfet_01v8 xib1.msky130_fd_pr__nfet_01v8 xic1.msky130_fd_pr__pfet_01v8 xid1.msky130_fd_pr__nfet_01v8 xcs2.msky130_fd_pr__nfet_01v8 xcc2.msky130_fd_pr__nfet_01v8
      let cells = cells + inoise_total.m.xdac.$dev ^ 2
    end
    foreach dev xsp2.msky130_fd_pr__nfet_01v8 xsn2.msky130_fd_pr__nfet_01v8 xia2.msky130_fd_pr__pfet_01v8 xib2.msky130_fd_pr__nfet_01v8 xic2.msky130_fd_pr__pfet_01v8 xid2.msky130_fd_pr__nfet_01v8
      let cells = cells + inoise_total.m.xdac.$dev ^ 2
    end
    foreach dev xcs3.msky130_fd_pr__nfet_01v8 xcc3.msky130_fd_pr__nfet_01v8 xsp3.msky130_fd_pr__nfet_01v8 xsn3.msky130_fd_pr__nfet_01v8 xia3.msky130_fd_pr__pfet_01v8 xib3.msky130_fd_pr__nfet_01v8
      let cells = cells + inoise_total.m.xdac.$dev ^ 2
    end
    foreach dev xic3.msky130_fd_pr__pfet_01v8 xid3.msky130_fd_pr__nfet_01v8 xcs4.msky130_fd_pr__nfet_01v8 xcc4.msky130_fd_pr__nfet_01v8 xsp4.msky130_fd_pr__nfet_01v8 xsn4.msky130_fd_pr__nfet_01v8
      let cells = cells + inoise_total.m.xdac.$dev ^ 2
    end
    foreach dev xia4.msky130_fd_pr__pfet_01v8 xib4.msky130_fd_pr__nfet_01v8 xic4.msky130_fd_pr__pfet_01v8 xid4.msky130_fd_pr__nfet_01v8 xcs5.msky130_fd_pr__nfet_01v8 xcc5.msky130_fd_pr__nfet_01v8
      let cells = cells + inoise_total.m.xdac.$dev ^ 2
    end
    foreach dev xsp5.msky130_fd_pr__nfet_01v8 xsn5.msky130_fd_pr__nfet_01v8 xia5.msky130_fd_pr__pfet_01v8 xib5.msky130_fd_pr__nfet_01v8 xic5.msky130_fd_pr__pfet_01v8 xid5.msky130_fd_pr__nfet_01v8
      let cells = cells + inoise_total.m.xdac.$dev ^ 2
    end
    foreach dev xcs6.msky130_fd_pr__nfet_01v8 xcc6.msky130_fd_pr__nfet_01v8 xsp6.msky130_fd_pr__nfet_01v8 xsn6.msky130_fd_pr__nfet_01v8 xia6.msky130_fd_pr__pfet_01v8 xib6.msky130_fd_pr__nfet_01v8
      let cells = cells + inoise_total.m.xdac.$dev ^ 2
    end
    foreach dev xic6.msky130_fd_pr__pfet_01v8 xid6.msky130_fd_pr__nfet_01v8 xcs7.msky130_fd_pr__nfet_01v8 xcc7.msky130_fd_pr__nfet_01v8 xsp7.msky130_fd_pr__nfet_01v8 xsn7.msky130_fd_pr__nfet_01v8
      let cells = cells + inoise_total.m.xdac.$dev ^ 2
    end
    foreach dev xia7.msky130_fd_pr__pfet_01v8 xib7.msky130_fd_pr__nfet_01v8 xic7.msky130_fd_pr__pfet_01v8 xid7.msky130_fd_pr__nfet_01v8 xoff.msky130_fd_pr__nfet_01v8
      let cells = cells + inoise_total.m.xdac.$dev ^ 2
    end
    let reference = 0
    foreach dev xrs0.msky130_fd_pr__nfet_01v8 xrc0.msky130_fd_pr__nfet_01v8 xrs1.msky130_fd_pr__nfet_01v8 xrc1.msky130_fd_pr__nfet_01v8 xrs2.msky130_fd_pr__nfet_01v8 xrc2.msky130_fd_pr__nfet_01v8
      let reference = reference + inoise_total.m.xdac.$dev ^ 2
    end
    foreach dev xrs3.msky130_fd_pr__nfet_01v8 xrc3.msky130_fd_pr__nfet_01v8
      let reference = reference + inoise_total.m.xdac.$dev ^ 2
    end
    let bias = inoise_total_r.xbias.xrr.rbody^2 + inoise_total_r.xbias.xrr.rhead^2 + inoise_total_r.xbias.xrg.rbody^2 + inoise_total_r.xbias.xrg.rhead^2
    foreach dev xbs1.msky130_fd_pr__nfet_01v8 xbc1.msky130_fd_pr__nfet_01v8 xbs2.msky130_fd_pr__nfet_01v8 xbc2.msky130_fd_pr__nfet_01v8
      let bias = bias + inoise_total.m.xbias.$dev ^ 2
    end
    foreach dev xpd.msky130_fd_pr__pfet_01v8 xsw.msky130_fd_pr__nfet_01v8
      let bias = bias + inoise_total.m.xbias.$dev ^ 2
    end
    foreach dev xup.msky130_fd_pr__pfet_01v8 xdn.msky130_fd_pr__nfet_01v8 xsip.msky130_fd_pr__pfet_01v8 xsin.msky130_fd_pr__nfet_01v8
      let bias = bias + inoise_total.m.xbias.$dev ^ 2
    end
    foreach dev xse.msky130_fd_pr__pfet_01v8 xsc.msky130_fd_pr__nfet_01v8 xss.msky130_fd_pr__nfet_01v8 xsl.msky130_fd_pr__nfet_01v8 xnp1.msky130_fd_pr__pfet_01v8 xnp2.msky130_fd_pr__pfet_01v8
      let bias = bias + inoise_total.m.xbias.$dev ^ 2
    end
    foreach dev xnn1.msky130_fd_pr__nfet_01v8 xnn2.msky130_fd_pr__nfet_01v8 xbsw.msky130_fd_pr__nfet_01v8 xbk.msky130_fd_pr__nfet_01v8
      let bias = bias + inoise_total.m.xbias.$dev ^ 2
    end
    let sources = inoise_total_rinp^2 + inoise_total_rinn^2
    let iref_source = inoise_total.m.xmr1.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xmr2.msky130_fd_pr__pfet_01v8^2

    if $band eq 500
      * report in uVrms; the rest of the total is the VCO control load and the buffers
      let front_end = sqrt(tails + pair + gm_rest + poly + sinks + sink_bias + cells + reference + bias) * 1e6
      let load = sqrt(inoise_total^2 - (front_end/1e6)^2 - sources - iref_source) * 1e6
      let value = sqrt(tails) * 1e6
      echo "tail_noise_uvrms_code$code = $&value"
      let value = sqrt(pair) * 1e6
      echo "pair_noise_uvrms_code$code = $&value"
      let value = sqrt(poly) * 1e6
      echo "poly_noise_uvrms_code$code = $&value"
      let value = sqrt(sinks) * 1e6
      echo "sink_noise_uvrms_code$code = $&value"
      let value = sqrt(sink_bias) * 1e6
      echo "sink_bias_noise_uvrms_code$code = $&value"
      let value = sqrt(cells) * 1e6
      echo "dac_noise_uvrms_code$code = $&value"
      let value = sqrt(reference) * 1e6
      echo "reference_noise_uvrms_code$code = $&value"
      let value = sqrt(bias) * 1e6
      echo "bias_noise_uvrms_code$code = $&value"
      let value = sqrt(iref_source) * 1e6
      echo "iref_source_noise_uvrms_code$code = $&value"
      echo "ctl_load_noise_uvrms_code$code = $&load"
      echo "front_end_noise_uvrms_code$code = $&front_end"

      * carry the worst code in a shell variable, because each noise run opens new plots
      let worst = $worst
      let worst = (worst + front_end + abs(worst - front_end))/2
      set worst = "$&worst"
    else
      * report the density at 10 kHz in nV per root hertz, the mean over the 2 kHz band
      let value = sqrt((tails + pair + gm_rest + poly + sinks + sink_bias + cells + reference + bias) / 2000) * 1e9
      echo "front_end_density_nv_10khz_code$code = $&value"
    end
  end
end

let worst = $worst
echo "input_noise_uvrms = $&worst"
.endc
.end
