Ustov recovery bench
.include blocks/ustov_gm.spice
.include blocks/ustov_dac.spice
.include blocks/ustov_vco.spice
.include blocks/ustov_buf.spice
.include blocks/ustov_bias.spice
.include blocks/ustov_core.spice
.include blocks/ustov_channel.spice
.include benches/channel_fixture.spice

* +150% FS, then -150% FS, 50 samples each, then +50% FS for 201 samples
* The second run, from its own reset at +50% FS, is the settled reference.
.param vcm=0.4 tswitch_low=51u tswitch_end=101u trun2=302u od_high=0.6 od_low=-0.6 vdiff=0.2
vinp inp_src 0 pwl(0 {vcm + od_high/2} {tswitch_low} {vcm + od_high/2} {tswitch_low + 10n} {vcm + od_low/2}
+ {tswitch_end} {vcm + od_low/2} {tswitch_end + 10n} {vcm + vdiff/2})
vinn inn_src 0 pwl(0 {vcm - od_high/2} {tswitch_low} {vcm - od_high/2} {tswitch_low + 10n} {vcm - od_low/2}
+ {tswitch_end} {vcm - od_low/2} {tswitch_end + 10n} {vcm - vdiff/2})
vrst rst_src 0 pwl(0 {vdd} 20n {vdd} 21n 0 999n 0 1u {vdd}
+ {trun2 + 20n} {vdd} {trun2 + 21n} 0 {trun2 + 999n} 0 {trun2 + 1u} {vdd})
vsleep sleep_src 0 0

.save v(clk_s) v(code0) v(code1) v(code2) v(code3) v(valid) v(rst_n) v(inp_src) v(inn_src)
+ v(xch.sel0) v(xch.sel1) v(xch.sel2) v(xch.sel3) v(xch.sel4) v(xch.sel5) v(xch.sel6) v(xch.sel7)

.control
set num_threads=1
* Keep the analog truncation tolerance at its default of 7, because ngspice drops it to 1
* when digital devices are present and the run then takes twice as long.
set xtrtol=7
set wr_singlescale
set wr_vecnames

* run the overdrive, then the reference, and write the record
tran 10n 388u
linearize v(clk_s) v(code0) v(code1) v(code2) v(code3) v(valid) v(rst_n) v(inp_src) v(inn_src)
+ v(xch.sel0) v(xch.sel1) v(xch.sel2) v(xch.sel3) v(xch.sel4) v(xch.sel5) v(xch.sel6) v(xch.sel7)
wrdata recovery.txt v(clk_s) v(code0) v(code1) v(code2) v(code3) v(valid) v(rst_n) v(inp_src) v(inn_src)
+ v(xch.sel0) v(xch.sel1) v(xch.sel2) v(xch.sel3) v(xch.sel4) v(xch.sel5) v(xch.sel6) v(xch.sel7)
echo "recovery written"
.endc
.end
