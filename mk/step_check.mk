# Time-step check of the linearity bench

STEP_CHECK_CORNER := ff_1v98_85c
STEP_CHECK_WITHIN := 0.5
STEP_CHECK_RUNS := linearity linearity_halfstep
STEP_CHECK_LOGS := $(STEP_CHECK_RUNS:%=build/step_check/%.log)
STEP_CHECK_RECORDS := $(foreach run,$(STEP_CHECK_RUNS),build/step_check/$(run)/spec/$(run)/$(STEP_CHECK_CORNER)/post.log)

.PHONY: step-check $(STEP_CHECK_LOGS)

# Run the linearity bench at the fast corner as it stands, and again with its largest step halved
# under ngspice's own truncation tolerance (make -j2 step-check), and fail when their gain errors
# differ by more than half a point. Each run is 207 us of the whole channel, too long to repeat in CI,
# so the result is recorded in the block bench notes.
step-check: $(STEP_CHECK_LOGS)
	@$(PYTHON) benches/step_check.py compare gain_error_pct $(STEP_CHECK_WITHIN) $(STEP_CHECK_RECORDS) \
		> build/step_check/result.txt; status=$$?; cat build/step_check/result.txt; exit $$status

build/step_check/linearity_halfstep.sp: benches/linearity.sp benches/step_check.py
	@mkdir -p build/step_check
	$(PYTHON) benches/step_check.py halve $< $@

build/step_check/linearity_halfstep.log: build/step_check/linearity_halfstep.sp

$(STEP_CHECK_LOGS): build/step_check/%.log: | rtl layout
	@mkdir -p build/step_check
	@echo "step-check: running $* at $(STEP_CHECK_CORNER) into $@"
	signoff sim mk/step_check.toml $* --corner $(STEP_CHECK_CORNER) --samples 0 --out build/step_check/$* -j 1 > $@.part
	@mv $@.part $@
