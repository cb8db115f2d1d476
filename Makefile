# Ustov channel build

PYTHON := /usr/bin/python3
CONFIG := signoff/ustov.toml
CONFIGS := $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))
JOBS ?= $(shell nproc)

.PHONY: all deps test test-python test-rtl test-model signoff demo speed clean

all: rtl

include mk/rtl.mk
include mk/model.mk
include mk/transfer.mk
include mk/crossings.mk
include mk/layout.mk
include mk/flow.mk
include mk/curves.mk
include mk/step_check.mk

deps:
	bash scripts/install-deps.sh

# Run the whole channel at typical, drawn core extracted, and print the averaged codes at 10, 50 and 90% FS
# The mismatch samples of the linearity bench are left out; signoff run takes them.
demo: deps rtl layout
	signoff sim $(CONFIG) linearity --corner tt --samples 0 --out build/demo

# Time the convert bench, 265 us of the whole channel at typical, in CPU seconds a microsecond
SPEED_US := 265
speed: deps rtl layout
	/usr/bin/time -f "%U %S" -o build/speed.time signoff sim $(CONFIG) convert --corner tt --out build/speed
	awk '{ printf "speed: %.1f CPU s for $(SPEED_US) us, %.2f CPU s a microsecond\n", $$1 + $$2, ($$1 + $$2) / $(SPEED_US) }' build/speed.time

test: deps rtl test-python test-rtl test-model signoff

test-python:
	$(PYTHON) -m pytest -q tests

test-model: $(MODEL_BUILD)/ustov_loop_sweep_tb.vvp $(MODEL_BUILD)/ustov_model_tb.vvp
	$(PYTHON) -m pytest -q model/test_loop_sweep.py model/test_model.py

# Run every configuration whole, print the pending list, and fail at the end if any of them failed
# signoff builds nothing, so the drawn core is built here first.
signoff: rtl layout
	@failed=""; for config in $(CONFIGS); do \
		echo "signoff: $$config"; \
		signoff run $$config -j $(JOBS) || failed="$$failed $$config"; \
	done; \
	echo "signoff: pending, each item with its figure and reason"; cat signoff/pending; \
	if [ -n "$$failed" ]; then echo "signoff: failed:$$failed"; exit 1; fi

clean:
	rm -rf build/rtl build/model build/layout build/signoff build/demo build/speed build/speed.time build/flow build/step_check
