# Static transfer of the whole channel

TRANSFER_CORNERS := tt ss_1v62_0c ff_1v98_85c
TRANSFER_LOGS := $(TRANSFER_CORNERS:%=build/transfer/%.log)

.PHONY: transfer $(TRANSFER_LOGS)

# Run nine levels over +-90% FS at the three corners, one corner a job (make -j3 transfer)
# It takes about 650 us of circuit time a corner, too long for CI, so its results are recorded.
transfer: $(TRANSFER_LOGS)
	@for log in $(TRANSFER_LOGS); do echo "== $$log"; grep -E "deviation|hd3|span_codes|c3_over" $$log; done

$(TRANSFER_LOGS): build/transfer/%.log: | rtl layout
	@mkdir -p build/transfer
	@echo "transfer: running $* into $@"
	signoff sim mk/transfer.toml transfer --corner $* --out build/transfer/$* -j 1 > $@.part
	@mv $@.part $@
