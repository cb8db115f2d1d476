Ustov power bench
.include blocks/ustov_gm.spice
.include blocks/ustov_dac.spice
.include blocks/ustov_vco.spice
.include blocks/ustov_buf.spice
.include blocks/ustov_bias.spice
.include blocks/ustov_core.spice
.include blocks/ustov_channel.spice
.include benches/channel_fixture.spice

* mid-scale input, reset released at 1 us
.param vcm=0.4 vdiff=0
vinp inp_src 0 {vcm + vdiff/2}
vinn inn_src 0 {vcm - vdiff/2}
vrst rst_src 0 pwl(0 {vdd} 20n {vdd} 21n 0 999n 0 1u {vdd})
vsleep sleep_src 0 0

.save i(vdda) i(viref) v(vdda) v(rst_n)
+ v(xch.sel0) v(xch.sel1) v(xch.sel2) v(xch.sel3) v(xch.sel4) v(xch.sel5) v(xch.sel6) v(xch.sel7)

.control
set num_threads=1
* Leave the analog truncation tolerance at the 1 that ngspice sets with digital devices present,
* because at 7 the averaged supply current reads 1% higher.
set wr_singlescale
set wr_vecnames

* average vdda and the iref pin over ten samples after valid, which rises near 18 us
* The reference enters the pin from the bench's own supply, and on a chip it comes from vdda.
tran 10n 30u
meas tran supply_current avg i(vdda) from=20u to=30u
meas tran pin_current avg i(viref) from=20u to=30u
let vdda_ua = -supply_current * 1e6
let iref_pin_ua = pin_current * 1e6
let analog_power_uw = (vdda_ua + iref_pin_ua) * v(vdda)[1]
echo "vdda_current_ua = $&vdda_ua"
echo "iref_pin_ua = $&iref_pin_ua"
echo "analog_power_uw = $&analog_power_uw"

* write the reset state for the post script
linearize v(rst_n) v(xch.sel0) v(xch.sel1) v(xch.sel2) v(xch.sel3) v(xch.sel4) v(xch.sel5) v(xch.sel6) v(xch.sel7)
wrdata reset.txt v(rst_n) v(xch.sel0) v(xch.sel1) v(xch.sel2) v(xch.sel3) v(xch.sel4) v(xch.sel5) v(xch.sel6) v(xch.sel7)
.endc
.end
