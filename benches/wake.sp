Ustov wake bench
.include blocks/ustov_gm.spice
.include blocks/ustov_dac.spice
.include blocks/ustov_vco.spice
.include blocks/ustov_buf.spice
.include blocks/ustov_bias.spice
.include blocks/ustov_core.spice
.include blocks/ustov_channel.spice
.include benches/channel_fixture.spice

* At +50% FS throughout. The first run, awake from its reset, is the settled reference.
* The second run resets at 115 us, sleeps from 115 to 125 us and is timed from its wake for 200 us.
.param vcm=0.4 trun2=115u twake=125u vdiff=0.2
vinp inp_src 0 {vcm + vdiff/2}
vinn inn_src 0 {vcm - vdiff/2}
vrst rst_src 0 pwl(0 {vdd} 20n {vdd} 21n 0 999n 0 1u {vdd}
+ {trun2 + 20n} {vdd} {trun2 + 21n} 0 {trun2 + 999n} 0 {trun2 + 1u} {vdd})
vsleep sleep_src 0 pwl(0 0 {trun2} 0 {trun2 + 1n} {vdd} {twake} {vdd} {twake + 1n} 0)

.save v(clk_s) v(code0) v(code1) v(code2) v(code3) v(valid) v(rst_n) v(sleep) v(inp_src) v(inn_src)
+ v(xch.sel0) v(xch.sel1) v(xch.sel2) v(xch.sel3) v(xch.sel4) v(xch.sel5) v(xch.sel6) v(xch.sel7)

.control
set num_threads=1
* Keep the analog truncation tolerance at its default of 7, because ngspice drops it to 1
* when digital devices are present and the run then takes twice as long.
set xtrtol=7
set wr_singlescale
set wr_vecnames

* run the reference, then the sleep and wake, 200 us past the wake, and write the record
tran 10n 325u
linearize v(clk_s) v(code0) v(code1) v(code2) v(code3) v(valid) v(rst_n) v(sleep) v(inp_src) v(inn_src)
+ v(xch.sel0) v(xch.sel1) v(xch.sel2) v(xch.sel3) v(xch.sel4) v(xch.sel5) v(xch.sel6) v(xch.sel7)
wrdata wake.txt v(clk_s) v(code0) v(code1) v(code2) v(code3) v(valid) v(rst_n) v(sleep) v(inp_src) v(inn_src)
+ v(xch.sel0) v(xch.sel1) v(xch.sel2) v(xch.sel3) v(xch.sel4) v(xch.sel5) v(xch.sel6) v(xch.sel7)
echo "wake written"
.endc
.end
