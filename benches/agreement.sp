Ustov agreement bench, one level
.include blocks/ustov_gm.spice
.include blocks/ustov_dac.spice
.include blocks/ustov_vco.spice
.include blocks/ustov_buf.spice
.include blocks/ustov_bias.spice
.include blocks/ustov_core.spice
.include blocks/ustov_channel.spice
.include benches/channel_fixture.spice

* One level from one reset, as linearity runs each of its levels. The command runs the three
* levels as three copies of this deck and sets the level.
* The record stops at 69 us: valid rises 16 samples after the reset release, four more samples
* settle the loop, and five window positions 4 samples apart take 48 more. Their mean cuts the
* window's quantization floor, which both sides carry, well below the 1% FS of the figure.
.param vcm=0.4 level=0
vinp inp_src 0 {vcm + level/2}
vinn inn_src 0 {vcm - level/2}
vrst rst_src 0 pwl(0 {vdd} 20n {vdd} 21n 0 999n 0 1u {vdd})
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

* run the level and write the record
tran 10n 69u
linearize v(clk_s) v(code0) v(code1) v(code2) v(code3) v(valid) v(rst_n) v(inp_src) v(inn_src)
+ v(xch.sel0) v(xch.sel1) v(xch.sel2) v(xch.sel3) v(xch.sel4) v(xch.sel5) v(xch.sel6) v(xch.sel7)
wrdata level.txt v(clk_s) v(code0) v(code1) v(code2) v(code3) v(valid) v(rst_n) v(inp_src) v(inn_src)
+ v(xch.sel0) v(xch.sel1) v(xch.sel2) v(xch.sel3) v(xch.sel4) v(xch.sel5) v(xch.sel6) v(xch.sel7)
echo "level written"
.endc
.end
