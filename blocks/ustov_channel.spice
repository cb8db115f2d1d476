* Ustov channel
.subckt ustov_channel vinp vinn iref clk_m clk_s rst_n sleep code0 code1 code2 code3 valid vdda vssa

* transconductor
xgm vinp vinn ctlp ctln vbp sleep vdda vssa ustov_gm

* VCO pair and DAC
xcore ctlp ctln vco_p quad_p vco_n quad_n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vbn vbnc nref sleep vdda vssa
+ ustov_core

* output and quadrature buffers
xbufp vco_p ph_p vbp vbn sleep vdda vssa ustov_buf
xbufqp quad_p qd_p vbp vbn sleep vdda vssa ustov_buf
xbufn vco_n ph_n vbp vbn sleep vdda vssa ustov_buf
xbufqn quad_n qd_n vbp vbn sleep vdda vssa ustov_buf

* bias
xbias iref nref vbp vbn vbnc sleep vdda vssa ustov_bias

* estimated wire loads
cw_ctlp ctlp vssa 20f
cw_ctln ctln vssa 20f
cw_vbp vbp vssa 40f
cw_vbn vbn vssa 40f
cw_vbnc vbnc vssa 30f
cw_nref nref vssa 20f
cw_vco_p vco_p vssa 3f
cw_quad_p quad_p vssa 3f
cw_vco_n vco_n vssa 3f
cw_quad_n quad_n vssa 3f
cw_ph_p ph_p vssa 6f
cw_qd_p qd_p vssa 6f
cw_ph_n ph_n vssa 6f
cw_qd_n qd_n vssa 6f
cw_sel0 sel0 vssa 10f
cw_sel1 sel1 vssa 10f
cw_sel2 sel2 vssa 10f
cw_sel3 sel3 vssa 10f
cw_sel4 sel4 vssa 10f
cw_sel5 sel5 vssa 10f
cw_sel6 sel6 vssa 10f
cw_sel7 sel7 vssa 10f

* logic inputs, a flop clock or data pin each
cl_ph_p ph_p vssa 2f
cl_qd_p qd_p vssa 2f
cl_ph_n ph_n vssa 2f
cl_qd_n qd_n vssa 2f

* bridges into the loop logic
* One threshold, because an unknown state between two would clock every flop twice on each edge.
abridge_in [sleep rst_n clk_s clk_m qd_n ph_n qd_p ph_p] [d_sleep d_rst_n d_clk_s d_clk_m d_qd_n d_ph_n d_qd_p d_ph_p]
+ ustov_bridge_in
.model ustov_bridge_in adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p)

* loop logic
* d_cosim packs the first node of a list into the top bit of its vector, so lists run from the top bit down.
alogic [d_sleep d_rst_n d_clk_s d_clk_m d_qd_n d_ph_n d_qd_p d_ph_p]
+ [d_valid d_code3 d_code2 d_code1 d_code0 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0]
+ ustov_logic
.model ustov_logic d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/ustov_cosim.vvp"])

* bridges out of the loop logic
abridge_out [d_valid d_code3 d_code2 d_code1 d_code0 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0]
+ [valid code3 code2 code1 code0 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0] ustov_bridge_out
.model ustov_bridge_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=300p t_fall=300p)

.ends ustov_channel
