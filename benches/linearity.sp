Ustov linearity bench
.include blocks/ustov_gm.spice
.include blocks/ustov_dac.spice
.include blocks/ustov_vco.spice
.include blocks/ustov_buf.spice
.include blocks/ustov_bias.spice
.include blocks/ustov_core.spice
.include blocks/ustov_channel.spice
.include benches/channel_fixture.spice

* 10, 50 and 90% of FS, one run each from its own reset, long enough for five window positions
.param vcm=0.4 tlevel=69u
.param l1=-0.32 l2=0 l3=0.32
vinp inp_src 0 pwl(0 {vcm + l1/2} {tlevel} {vcm + l1/2} {tlevel + 10n} {vcm + l2/2}
+ {2*tlevel} {vcm + l2/2} {2*tlevel + 10n} {vcm + l3/2})
vinn inn_src 0 pwl(0 {vcm - l1/2} {tlevel} {vcm - l1/2} {tlevel + 10n} {vcm - l2/2}
+ {2*tlevel} {vcm - l2/2} {2*tlevel + 10n} {vcm - l3/2})
vrst rst_src 0 pulse({vdd} 0 20n 1n 1n 978n {tlevel})
vsleep sleep_src 0 0

.save v(clk_s) v(code0) v(code1) v(code2) v(code3) v(valid) v(rst_n) v(inp_src) v(inn_src)
+ v(xch.sel0) v(xch.sel1) v(xch.sel2) v(xch.sel3) v(xch.sel4) v(xch.sel5) v(xch.sel6) v(xch.sel7)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run the three levels and write the record
* The largest step is held to 1 ns, under a seventieth of a ring period at +80% FS at the fast corner,
* with ngspice's own truncation tolerance; make step-check runs the deck again at half the step.
tran 10n 207u 0 1n
linearize v(clk_s) v(code0) v(code1) v(code2) v(code3) v(valid) v(rst_n) v(inp_src) v(inn_src)
+ v(xch.sel0) v(xch.sel1) v(xch.sel2) v(xch.sel3) v(xch.sel4) v(xch.sel5) v(xch.sel6) v(xch.sel7)
wrdata levels.txt v(clk_s) v(code0) v(code1) v(code2) v(code3) v(valid) v(rst_n) v(inp_src) v(inn_src)
+ v(xch.sel0) v(xch.sel1) v(xch.sel2) v(xch.sel3) v(xch.sel4) v(xch.sel5) v(xch.sel6) v(xch.sel7)
echo "levels written"
.endc
.end
