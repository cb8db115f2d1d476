Ustov static transfer bench
.include blocks/ustov_gm.spice
.include blocks/ustov_dac.spice
.include blocks/ustov_vco.spice
.include blocks/ustov_buf.spice
.include blocks/ustov_bias.spice
.include blocks/ustov_core.spice
.include blocks/ustov_channel.spice
.include benches/channel_fixture.spice

* nine levels from -90% to +90% FS, one run each from its own reset, five window positions a level
.param vcm=0.4 fs=0.4 tlevel=72u
.param l1=-0.9 l2=-0.675 l3=-0.45 l4=-0.225 l5=0 l6=0.225 l7=0.45 l8=0.675 l9=0.9
vinp inp_src 0 pwl(0 {vcm + l1*fs/2} {1*tlevel} {vcm + l1*fs/2} {1*tlevel + 10n} {vcm + l2*fs/2}
+ {2*tlevel} {vcm + l2*fs/2} {2*tlevel + 10n} {vcm + l3*fs/2}
+ {3*tlevel} {vcm + l3*fs/2} {3*tlevel + 10n} {vcm + l4*fs/2}
+ {4*tlevel} {vcm + l4*fs/2} {4*tlevel + 10n} {vcm + l5*fs/2}
+ {5*tlevel} {vcm + l5*fs/2} {5*tlevel + 10n} {vcm + l6*fs/2}
+ {6*tlevel} {vcm + l6*fs/2} {6*tlevel + 10n} {vcm + l7*fs/2}
+ {7*tlevel} {vcm + l7*fs/2} {7*tlevel + 10n} {vcm + l8*fs/2}
+ {8*tlevel} {vcm + l8*fs/2} {8*tlevel + 10n} {vcm + l9*fs/2})
vinn inn_src 0 pwl(0 {vcm - l1*fs/2} {1*tlevel} {vcm - l1*fs/2} {1*tlevel + 10n} {vcm - l2*fs/2}
+ {2*tlevel} {vcm - l2*fs/2} {2*tlevel + 10n} {vcm - l3*fs/2}
+ {3*tlevel} {vcm - l3*fs/2} {3*tlevel + 10n} {vcm - l4*fs/2}
+ {4*tlevel} {vcm - l4*fs/2} {4*tlevel + 10n} {vcm - l5*fs/2}
+ {5*tlevel} {vcm - l5*fs/2} {5*tlevel + 10n} {vcm - l6*fs/2}
+ {6*tlevel} {vcm - l6*fs/2} {6*tlevel + 10n} {vcm - l7*fs/2}
+ {7*tlevel} {vcm - l7*fs/2} {7*tlevel + 10n} {vcm - l8*fs/2}
+ {8*tlevel} {vcm - l8*fs/2} {8*tlevel + 10n} {vcm - l9*fs/2})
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

* run the nine levels and write the record
tran 10n 648u
linearize v(clk_s) v(code0) v(code1) v(code2) v(code3) v(valid) v(rst_n) v(inp_src) v(inn_src)
+ v(xch.sel0) v(xch.sel1) v(xch.sel2) v(xch.sel3) v(xch.sel4) v(xch.sel5) v(xch.sel6) v(xch.sel7)
wrdata levels.txt v(clk_s) v(code0) v(code1) v(code2) v(code3) v(valid) v(rst_n) v(inp_src) v(inn_src)
+ v(xch.sel0) v(xch.sel1) v(xch.sel2) v(xch.sel3) v(xch.sel4) v(xch.sel5) v(xch.sel6) v(xch.sel7)
echo "levels written"
.endc
.end
