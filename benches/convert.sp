Ustov convert bench
.include blocks/ustov_gm.spice
.include blocks/ustov_dac.spice
.include blocks/ustov_vco.spice
.include blocks/ustov_buf.spice
.include blocks/ustov_bias.spice
.include blocks/ustov_core.spice
.include blocks/ustov_channel.spice
.include benches/channel_fixture.spice

* five levels from -90% to +90% FS, one run each from its own reset
.param vcm=0.4 tlevel=53u
.param l1=-0.36 l2=-0.18 l3=0 l4=0.18 l5=0.36
vinp inp_src 0 pwl(0 {vcm + l1/2} {tlevel} {vcm + l1/2} {tlevel + 10n} {vcm + l2/2}
+ {2*tlevel} {vcm + l2/2} {2*tlevel + 10n} {vcm + l3/2} {3*tlevel} {vcm + l3/2} {3*tlevel + 10n} {vcm + l4/2}
+ {4*tlevel} {vcm + l4/2} {4*tlevel + 10n} {vcm + l5/2})
vinn inn_src 0 pwl(0 {vcm - l1/2} {tlevel} {vcm - l1/2} {tlevel + 10n} {vcm - l2/2}
+ {2*tlevel} {vcm - l2/2} {2*tlevel + 10n} {vcm - l3/2} {3*tlevel} {vcm - l3/2} {3*tlevel + 10n} {vcm - l4/2}
+ {4*tlevel} {vcm - l4/2} {4*tlevel + 10n} {vcm - l5/2})
vrst rst_src 0 pulse({vdd} 0 20n 1n 1n 978n {tlevel})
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

* run the five levels and write the record
tran 10n 265u
linearize v(clk_s) v(code0) v(code1) v(code2) v(code3) v(valid) v(rst_n) v(inp_src) v(inn_src)
+ v(xch.sel0) v(xch.sel1) v(xch.sel2) v(xch.sel3) v(xch.sel4) v(xch.sel5) v(xch.sel6) v(xch.sel7)
wrdata levels.txt v(clk_s) v(code0) v(code1) v(code2) v(code3) v(valid) v(rst_n) v(inp_src) v(inn_src)
+ v(xch.sel0) v(xch.sel1) v(xch.sel2) v(xch.sel3) v(xch.sel4) v(xch.sel5) v(xch.sel6) v(xch.sel7)
echo "levels written"
.endc
.end
