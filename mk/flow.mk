# The stock OpenROAD flow on the search and the decoder (build/flow/), and its picture.
#   make flow   flow/run.py (setup_slack_ns, hold_slack_ns, violations), then doc/img/partrim_logic_routed.png
PYTHON_EXE ?= python3
.PHONY: flow
flow:
	env -u SIGNOFF_DIR $(PYTHON) flow/run.py
	$(PYTHON_EXE) flow/png.py build/flow/results/sky130hd/partrim_logic/base/6_final.gds doc/img/partrim_logic_routed.png
