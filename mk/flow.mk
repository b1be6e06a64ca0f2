# ---------------------------------------------------------------------------
# flow.mk
# Stock OpenROAD flow of the tap decoder
# ---------------------------------------------------------------------------

.PHONY: flow

# Routes the decoder under build/flow and prints violations and slacks
flow:
	python3 -m agrelta.flow
