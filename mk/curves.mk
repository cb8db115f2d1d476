# Datasheet curves

# Each curve is drawn from a recorded run: the spectrum and noise from a sign-off of signoff/ustov.toml,
# the transfer from make transfer.
CURVES_RUN ?= build/signoff/ustov/spec
CURVES_TRANSFER ?= build/transfer

.PHONY: curves

curves:
	bash scripts/install-deps.sh --curves
	$(PYTHON) scripts/curves.py spectrum $(CURVES_RUN) doc/spectrum.png
	$(PYTHON) scripts/curves.py noise $(CURVES_RUN) doc/noise.png
	$(PYTHON) scripts/curves.py transfer $(CURVES_TRANSFER) doc/transfer.png
