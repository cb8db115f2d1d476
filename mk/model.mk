# Loop-model sweep

PYTHON ?= /usr/bin/python3
MODEL_BUILD := build/model
MODEL_RTL := $(sort $(wildcard rtl/ustov_*.sv))
MODEL_SOURCES := model/ustov_vco_model.sv model/ustov_dac_model.sv model/ustov_bench_drive.sv model/ustov_loop_sweep_tb.sv
CHANNEL_MODEL_SOURCES := model/ustov_vco_model.sv model/ustov_bench_drive.sv model/ustov_model.sv model/ustov_model_tb.sv
MODEL_IVERILOG := iverilog -g2012 -Wall

# Each corner's measured K in % of nominal, for the tenth steps about it, for example CORNER_K="-7.4 1.4 -33.6"
CORNER_K ?=
LOOP_SWEEP_ARGS ?=
LOOP_SWEEP_WORKERS ?= 3

.PHONY: loop-sweep sndr agreement

$(MODEL_BUILD)/ustov_model_tb.vvp: $(MODEL_RTL) $(CHANNEL_MODEL_SOURCES)
	@mkdir -p $(MODEL_BUILD)
	$(MODEL_IVERILOG) -s ustov_model_tb -o $@ $(MODEL_RTL) $(CHANNEL_MODEL_SOURCES)

$(MODEL_BUILD)/ustov_loop_sweep_tb.vvp: $(MODEL_RTL) $(MODEL_SOURCES)
	@mkdir -p $(MODEL_BUILD)
	$(MODEL_IVERILOG) -s ustov_loop_sweep_tb -o $@ $(MODEL_RTL) $(MODEL_SOURCES)

# Sweep K, start phases and both ring poles, LOOP_SWEEP_WORKERS vvp runs at once
# It makes about 40,000 runs, too many for CI, so its results are recorded in the loop model notes.
loop-sweep: $(MODEL_BUILD)/ustov_loop_sweep_tb.vvp
	$(PYTHON) model/loop_sweep.py --binary $< --log $(MODEL_BUILD)/loop_sweep.log --workers $(LOOP_SWEEP_WORKERS) \
		$(if $(strip $(CORNER_K)),--corner-k $(CORNER_K)) $(LOOP_SWEEP_ARGS)

# Run the sndr bench at typical outside CI, block benches and model, about 4 CPU minutes
sndr: rtl layout
	signoff sim $(CONFIG) sndr --corner tt --samples 0 --out build/sndr

# Run the agreement bench at typical, three transistor runs at once for about 5 minutes
agreement: rtl layout
	signoff sim $(CONFIG) agreement --corner tt --samples 0 --out build/agreement
