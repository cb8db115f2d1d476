* Ustov core, VCO pair and feedback DAC
.subckt ustov_core ctlp ctln outp qp outn qn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vbn vbnc nref sleep vdda vssa

* VCO pair
xvcop ctlp outp qp sleep vdda vssa ustov_vco
xvcon ctln outn qn sleep vdda vssa ustov_vco

* DAC cells and their reference units
xdac sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ctlp ctln vbn vbnc nref sleep vdda vssa ustov_dac

.ends ustov_core
