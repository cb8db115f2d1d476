# Loop logic build and test

RTL_SOURCES := $(sort $(wildcard rtl/ustov_*.sv))
RTL_BUILD := build/rtl
RTL_IVERILOG := iverilog -g2012 -Wall
RTL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: rtl test-rtl synth-rtl

rtl: $(RTL_BUILD)/ustov_cosim.vvp

# Compile the cosim top for d_cosim ivlng
# It must be the only root module, because the shim takes the first top it finds.
$(RTL_BUILD)/ustov_cosim.vvp: $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	$(RTL_IVERILOG) -s ustov_cosim -o $@ $(RTL_SOURCES)

# Run the logic bench and the reset test, as signoff does
# Each ends with its figure, and the target fails unless both read 0.
test-rtl:
	bash scripts/rtl_bench.sh logic $(RTL_BUILD)
	@tail -n 1 $(RTL_BUILD)/logic.log | grep -qx "failures = 0" || { echo "test-rtl: the logic bench has failing cases"; exit 1; }
	bash scripts/rtl_bench.sh reset $(RTL_BUILD)
	@tail -n 1 $(RTL_BUILD)/reset.log | grep -qx "unknown_outputs = 0" || { echo "test-rtl: unknown outputs after reset"; exit 1; }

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
