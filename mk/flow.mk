# The stock OpenROAD flow on the search and the decoder (build/flow/), its netlists, its picture.
#   make flow   flow/run.py (setup_slack_ns, hold_slack_ns, violations, buffers), then the routed
#               netlist as kit-cell SPICE and as gate-level Verilog (build/logic/partrim_logic_routed.*)
#               and doc/img/partrim_logic_routed.png
PYTHON_EXE ?= python3
FLOW_RESULTS := build/flow/results/sky130hd/partrim_logic/base
KIT_HD_BB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd__blackbox.v
ROUTED       := $(LOGIC_DIR)/partrim_logic_routed
ROUTED_HD    := $(ROUTED).spice
.PHONY: flow
flow:
	env -u SIGNOFF_DIR -u MAKEFLAGS -u MFLAGS $(PYTHON) flow/run.py
	@mkdir -p $(LOGIC_DIR)
	$(PYTHON) mk/routed_netlist.py $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.def $(KIT_HD) $(KIT_HD_BB) \
	  $(ROUTED).spice $(ROUTED).v
	$(PYTHON_EXE) flow/png.py $(FLOW_RESULTS)/6_final.gds doc/img/partrim_logic_routed.png

# the routed netlist is the flow's: remade with it from the RTL and the flow's files
$(ROUTED_HD): $(wildcard rtl/*.sv) $(wildcard flow/*.py flow/*.mk flow/*.sdc flow/*.tcl) mk/routed_netlist.py
	$(MAKE) --no-print-directory flow

# the logic bench's routed view
logic-bench: $(ROUTED_HD)
