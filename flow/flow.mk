# Calibration controller through the stock OpenROAD flow

.PHONY: flow
flow:
	python3 flow/flow.py
