# Stand-in for the stock flow in the tests of flow/run.sh
# STUB_MODE picks what it does: pass writes the clean reports, fail stops, silent writes nothing.
LOGS = $(WORK_HOME)/logs/sky130hd/ustov/base

all:
	@test -f "$(DESIGN_CONFIG)"
	@test "$(STUB_MODE)" != fail
	@if [ "$(STUB_MODE)" = pass ]; then \
		mkdir -p $(LOGS); \
		cp $(STUB_CASES)/route_clean.log $(LOGS)/5_2_route.log; \
		cp $(STUB_CASES)/route_metrics_clean.json $(LOGS)/5_2_route.json; \
		cp $(STUB_CASES)/report_worst_of_all.json $(LOGS)/6_report.json; \
		cp $(STUB_CASES)/final_report_clean.log $(LOGS)/6_report.log; \
	fi
