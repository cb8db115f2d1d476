* Ustov channel fixture
* sparse solver
.option klu

* supplies
vdda vdda 0 {vdd}
vref vref 0 {vdd}

* differential input through 10 kOhm, sources inp_src and inn_src in the deck
rinp inp_src vinp 10k
rinn inn_src vinn 10k

* iref from its own supply through a PMOS mirror, sensed at the pin
iref_set ref_gate 0 1u
xref_diode ref_gate ref_gate vref vref sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_out iref_src ref_gate vref vref sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
viref iref_src iref 0

* clocks with 1 ns edges through a driver resistance
vclk_m clk_m_src 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
vclk_s clk_s_src 0 pulse(0 {vdd} 31.25n 1n 1n 499n 1u)
rclk_m clk_m_src clk_m 1k
rclk_s clk_s_src clk_s 1k
cclk_m clk_m 0 5f
cclk_s clk_s 0 5f

* reset and sleep through a driver resistance, sources rst_src and sleep_src in the deck
* Every run starts with rst_n high for 20 ns and then holds it low, because the logic's
* cosimulation shim sets its inputs to 0 at time 0 and a reset low from the start makes no edge.
rrst rst_src rst_n 1k
rsleep sleep_src sleep 1k
crst rst_n 0 5f
csleep sleep 0 5f

* channel
xch vinp vinn iref clk_m clk_s rst_n sleep code0 code1 code2 code3 valid vdda 0 ustov_channel
