Ustov sleep bench
.include blocks/ustov_gm.spice
.include blocks/ustov_dac.spice
.include blocks/ustov_vco.spice
.include blocks/ustov_buf.spice
.include blocks/ustov_bias.spice
.include blocks/ustov_core.spice
.include blocks/ustov_channel.spice
.include benches/channel_fixture.spice

* Run the loop for ten samples after reset before sleep, so that sleep starts
* from the state the channel works in and not from an operating point.
.param vcm=0.4 vdiff=0 tsleep=11u
vinp inp_src 0 {vcm + vdiff/2}
vinn inn_src 0 {vcm - vdiff/2}
vrst rst_src 0 pwl(0 {vdd} 20n {vdd} 21n 0 999n 0 1u {vdd})
vsleep sleep_src 0 pwl(0 0 {tsleep} 0 {tsleep + 1n} {vdd})

.save i(vdda) i(viref) v(rst_n)
+ v(xch.sel0) v(xch.sel1) v(xch.sel2) v(xch.sel3) v(xch.sel4) v(xch.sel5) v(xch.sel6) v(xch.sel7)

.control
set num_threads=1
* Keep the analog truncation tolerance at its default of 7, because ngspice drops it to 1
* when digital devices are present and the run then takes twice as long.
set xtrtol=7
set wr_singlescale
set wr_vecnames

* average vdda and the iref pin from 8 us after sleep
tran 10n 29u
meas tran supply_current avg i(vdda) from=19u to=29u
meas tran pin_current avg i(viref) from=19u to=29u
let vdda_na = -supply_current * 1e9
let iref_pin_na = pin_current * 1e9
let sleep_current_na = vdda_na + iref_pin_na
echo "vdda_sleep_na = $&vdda_na"
echo "iref_pin_sleep_na = $&iref_pin_na"
echo "sleep_current_na = $&sleep_current_na"

* write the reset state for the post script
linearize v(rst_n) v(xch.sel0) v(xch.sel1) v(xch.sel2) v(xch.sel3) v(xch.sel4) v(xch.sel5) v(xch.sel6) v(xch.sel7)
wrdata reset.txt v(rst_n) v(xch.sel0) v(xch.sel1) v(xch.sel2) v(xch.sel3) v(xch.sel4) v(xch.sel5) v(xch.sel6) v(xch.sel7)
.endc
.end
