# Loop logic build and test

RTL_SOURCES := $(sort $(wildcard rtl/ustov_*.sv))
RTL_BUILD := build/rtl
RTL_IVERILOG := iverilog -g2012 -Wall
RTL_TEST_MODELS := model/ustov_vco_model.sv model/ustov_dac_model.sv model/ustov_bench_drive.sv
RTL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: rtl test-rtl synth-rtl

rtl: $(RTL_BUILD)/ustov_cosim.vvp

# Compile the cosim top for d_cosim ivlng
# It must be the only root module, because the shim takes the first top it finds.
$(RTL_BUILD)/ustov_cosim.vvp: $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	$(RTL_IVERILOG) -s ustov_cosim -o $@ $(RTL_SOURCES)

$(RTL_BUILD)/ustov_logic_tb.vvp: $(RTL_SOURCES) $(RTL_TEST_MODELS) tests/rtl/ustov_logic_tb.sv
	@mkdir -p $(RTL_BUILD)
	$(RTL_IVERILOG) -s ustov_logic_tb -o $@ $(RTL_SOURCES) $(RTL_TEST_MODELS) tests/rtl/ustov_logic_tb.sv

# Run the logic test
# vvp -N turns the $stop of a failing run into exit code 1.
test-rtl: $(RTL_BUILD)/ustov_logic_tb.vvp
	vvp -n -N $<

# Map the logic onto sky130_fd_sc_hd and check the netlist
# The lpflow cells are don't-use, because abc otherwise picks the kit's isolation cells.
synth-rtl: $(RTL_SOURCES)
	@test -f $(RTL_LIBERTY) || { echo "synth-rtl: no liberty at $(RTL_LIBERTY)"; exit 1; }
	@mkdir -p $(RTL_BUILD)
	yosys -q -l $(RTL_BUILD)/synth.log -p "read_liberty -lib $(RTL_LIBERTY); \
		read_slang $(RTL_SOURCES) --top ustov_cosim; synth -top ustov_cosim -flatten; \
		dfflibmap -liberty $(RTL_LIBERTY) -dont_use *lpflow*; abc -liberty $(RTL_LIBERTY) -dont_use *lpflow*; \
		opt_clean -purge; check -assert; tee -q -o $(RTL_BUILD)/synth.stat stat -liberty $(RTL_LIBERTY)"
	@! grep -q lpflow $(RTL_BUILD)/synth.stat || { echo "synth-rtl: lpflow cells in the netlist"; exit 1; }
	@grep -E "cells$$|Chip area" $(RTL_BUILD)/synth.stat
