# Loop logic through the stock flow

FLOW_RUN := build/flow

.PHONY: flow

# Take the logic to a routed layout at the slow and fast corners and print its figures
flow:
	flow/run.sh $(FLOW_RUN)
