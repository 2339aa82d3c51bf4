# Trim search: both views of partrim_sar (build/logic/), from rtl/.
#   build/logic/partrim_sar.vvp           Icarus image of the d_cosim wrapper
#   build/logic/partrim_sar_cosim.spice   d_cosim view (mk/sar_cosim.py)
#   build/logic/partrim_sar_hd.spice      sky130_fd_sc_hd cells (Yosys, mk/sar_synth.ys, mk/sar_hd.py)
LOGIC_DIR := build/logic
LOGIC_HD  := $(LOGIC_DIR)/partrim_sar_hd.spice
LOGIC_COSIM := $(LOGIC_DIR)/partrim_sar_cosim.spice
LOGIC_VVP := $(LOGIC_DIR)/partrim_sar.vvp
LOGIC_SRC := rtl/partrim_sar.sv
LOGIC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
# cells that abc must not pick: no power-gating or probe cells (other supply pins), no delay cells
LOGIC_DONT_USE := *lpflow* *probe* *clkdly* *dlygate* *dlymetal* *buf_16 *clkbuf_16

logic: $(LOGIC_VVP) $(LOGIC_COSIM) $(LOGIC_HD)

$(LOGIC_VVP): $(LOGIC_SRC) rtl/partrim_sar_cosim.v
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s partrim_sar_cosim -o $@ $^

$(LOGIC_COSIM): $(LOGIC_VVP) mk/sar_cosim.py
	$(PYTHON) mk/sar_cosim.py $(CURDIR)/$(LOGIC_VVP) $@

$(LOGIC_DIR)/partrim_sar_hd.json: $(LOGIC_SRC) mk/sar_synth.ys
	@mkdir -p $(dir $@)
	yosys -q -l $(LOGIC_DIR)/yosys.log \
	  -p "read_liberty -lib $(LOGIC_LIB); script mk/sar_synth.ys; dfflibmap -liberty $(LOGIC_LIB); abc -liberty $(LOGIC_LIB) $(addprefix -dont_use ,$(LOGIC_DONT_USE)); \
	      opt_clean -purge; check -assert; stat -liberty $(LOGIC_LIB); write_json $@"

$(LOGIC_HD): $(LOGIC_DIR)/partrim_sar_hd.json mk/sar_hd.py
	$(PYTHON) mk/sar_hd.py $< $(KIT_HD) $@
