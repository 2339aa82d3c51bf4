# Logic: the trim search and the trim decoder (build/logic/), from rtl/.
#   build/logic/partrim_sar.vvp             Icarus image of the search's d_cosim wrapper
#   build/logic/partrim_sar_cosim.spice     d_cosim view of the search (mk/sar_cosim.py)
#   build/logic/MODULE_hd.spice             sky130_fd_sc_hd cells (Yosys, mk/hd_netlist.py)
#   build/logic/sequence.spice              the search's length in clocks, from an Icarus run
#   build/logic/partrim_logic_routed.*      the routed netlist, kit-cell SPICE and Verilog (make flow, mk/flow.mk)
#   build/logic/bench/                      make logic-bench: the self-checking bench and reset test, each
#                                           on the RTL and on the routed netlist
LOGIC_DIR := build/logic
LOGIC_MODULES := partrim_sar partrim_decode
LOGIC_HD  := $(foreach m,$(LOGIC_MODULES),$(LOGIC_DIR)/$(m)_hd.spice)
LOGIC_COSIM := $(LOGIC_DIR)/partrim_sar_cosim.spice
LOGIC_VVP := $(LOGIC_DIR)/partrim_sar.vvp
LOGIC_SEQ := $(LOGIC_DIR)/sequence.spice
LOGIC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
# cells that abc must not pick: no power-gating or probe cells (other supply pins), no delay cells
LOGIC_DONT_USE := *lpflow* *probe* *clkdly* *dlygate* *dlymetal* *buf_16 *clkbuf_16

logic: $(LOGIC_VVP) $(LOGIC_COSIM) $(LOGIC_HD) $(LOGIC_SEQ)

# the logic bench by hand (signoff runs it as the command bench logic)
.PHONY: logic-bench
logic-bench:
	$(PYTHON) benches/logic.py --out $(LOGIC_DIR)/bench

$(LOGIC_VVP): rtl/partrim_sar.sv rtl/partrim_sar_cosim.v
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s partrim_sar_cosim -o $@ $^

$(LOGIC_SEQ): rtl/partrim_sar.sv mk/seq_length.v
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s seq_length -o $(LOGIC_DIR)/seq_length.vvp $^
	vvp -n $(LOGIC_DIR)/seq_length.vvp +out=$@

$(LOGIC_COSIM): $(LOGIC_VVP) mk/sar_cosim.py
	$(PYTHON) mk/sar_cosim.py $(CURDIR)/$(LOGIC_VVP) $@

$(LOGIC_DIR)/%_hd.json: rtl/%.sv
	@mkdir -p $(dir $@)
	yosys -q -l $(LOGIC_DIR)/$*_yosys.log \
	  -p "read_liberty -lib $(LOGIC_LIB); read_verilog -sv $<; hierarchy -check -top $*; synth -top $* -flatten; \
	      dfflibmap -liberty $(LOGIC_LIB); abc -liberty $(LOGIC_LIB) $(addprefix -dont_use ,$(LOGIC_DONT_USE)); \
	      opt_clean -purge; check -assert; stat -liberty $(LOGIC_LIB); write_json $@"

$(LOGIC_DIR)/%_hd.spice: $(LOGIC_DIR)/%_hd.json mk/hd_netlist.py
	$(PYTHON) mk/hd_netlist.py $* $< $(KIT_HD) $@
