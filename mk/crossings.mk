# Crossings of the specification's ranges

CROSSING_CORNERS := ss_1v62_85c ff_1v62_85c ff_1v98_0c ss_1v62_0c_rclow ff_1v98_85c_rchigh
CROSSING_BENCHES := gm_op gm_transfer noise bias_start span vco_noise
CROSSING_LOGS := $(foreach corner,$(CROSSING_CORNERS),$(CROSSING_BENCHES:%=build/crossings/$(corner)/%.log))

.PHONY: crossings

# Run each block's shortest bench once at every crossing (make -j4 crossings)
# These corners lie outside CI, so their figures are recorded in the crossings notes.
crossings: $(CROSSING_LOGS)
	@for log in $(CROSSING_LOGS); do grep -H -E "^row |^[a-z_]+ [a-z0-9_]+: " $$log | cut -c1-400; done

# A bench that misses a row exits non-zero; its log is kept, so that the summary shows the miss.
build/crossings/%.log: | layout
	@mkdir -p $(dir $@)
	@echo "crossings: $(notdir $*) at $(patsubst %/,%,$(dir $*))"
	@signoff sim mk/crossings.toml $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) \
		--out build/crossings/$* -j 1 > $@ 2>&1 || { cat $@; echo "crossings: $(notdir $*) failed at $(patsubst %/,%,$(dir $*))"; exit 1; }
