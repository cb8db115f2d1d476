# Loop-model sweep

PYTHON ?= /usr/bin/python3
MODEL_BUILD := build/model
MODEL_RTL := $(sort $(wildcard rtl/ustov_*.sv))
MODEL_SOURCES := model/ustov_vco_model.sv model/ustov_dac_model.sv model/ustov_bench_drive.sv model/ustov_loop_sweep_tb.sv
MODEL_IVERILOG := iverilog -g2012 -Wall

# Each corner's measured K in % of nominal, for the tenth steps about it, for example CORNER_K="-7.4 1.4 -33.6"
CORNER_K ?=
LOOP_SWEEP_ARGS ?=
LOOP_SWEEP_WORKERS ?= 3

.PHONY: loop-sweep

$(MODEL_BUILD)/ustov_loop_sweep_tb.vvp: $(MODEL_RTL) $(MODEL_SOURCES)
	@mkdir -p $(MODEL_BUILD)
	$(MODEL_IVERILOG) -s ustov_loop_sweep_tb -o $@ $(MODEL_RTL) $(MODEL_SOURCES)

# Sweep K, start phases and both ring poles, LOOP_SWEEP_WORKERS vvp runs at once
# It makes about 40,000 runs, too many for CI, so its results are recorded in the loop model notes.
loop-sweep: $(MODEL_BUILD)/ustov_loop_sweep_tb.vvp
	$(PYTHON) model/loop_sweep.py --binary $< --log $(MODEL_BUILD)/loop_sweep.log --workers $(LOOP_SWEEP_WORKERS) \
		$(if $(strip $(CORNER_K)),--corner-k $(CORNER_K)) $(LOOP_SWEEP_ARGS)
