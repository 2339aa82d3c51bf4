# partrim: build, simulate and sign off.
#   make kit     kit standard cells used by the circuits and the routed logic, as one include (build/kit/hd_cells.spice)
#   make logic   both views of the trim search (build/logic/)
#   make logic-bench  the search's Icarus bench and reset test (build/logic/bench/)
#   make sim     the whole reference at typical: trimmed VREF, code, supply current
#   make layout  the core's drawn leaves from layout/partrim_core.tcl (build/layout/*.gds)
#   make yield   the 1000-draw trim-yield record through the model (doc/yield_record.txt)
#   make plots   the datasheet's curves (doc/img/) from a signoff run (RUN=build/signoff/partrim)
#   make test    pytest of measure/, model/ and the logic bench's runner
#   make check   everything from source, pytest, signoff run on each configuration, the pending list
PYTHON  ?= python3
KIT_HD  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: all kit logic layout layout-gds sim yield plots test check pending clean clean-signoff
all: kit logic

include mk/logic.mk
include mk/flow.mk

# every kit cell named by a circuit, by the mapped logic or by the routed netlist (make flow)
build/kit/hd_cells.spice: mk/kitcells.py $(wildcard cells/*.spice) $(LOGIC_HD) $(ROUTED_HD)
	@mkdir -p $(dir $@)
	$(PYTHON) mk/kitcells.py $(KIT_HD) $@ sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1 $$(cat cells/*.spice $(LOGIC_HD) $(ROUTED_HD) | grep -o 'sky130_fd_sc_hd__[a-z0-9_]*' | sort -u)
kit: build/kit/hd_cells.spice

# bias loop, ctat, ptat and ready drawn from the kit's device generators by one Magic script
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES  := partrim_bias_loop partrim_ctat partrim_ptat partrim_ready
layout: layout-gds
	@# Magic books a whole net's diffusion on one side of a device whose source and drain are that
	@# net (the ctat diode): its netlist takes the drawn side's area and perimeter for both sides
	signoff extract signoff/partrim_core.toml partrim_ctat -D ctat_netlist="" >/dev/null
	sed -E 's/^(X[0-9]+ (\S+) \S+ \2 \S+ \S+ ad=(\S+) pd=(\S+)) as=\S+ ps=\S+/\1 as=\3 ps=\4/' \
	  build/extracted/partrim_ctat.spice > build/layout/partrim_ctat.spice
layout-gds:
	@mkdir -p build/layout && rm -f build/layout/*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/partrim_core.tcl </dev/null >build/layout/magic.log 2>&1
	@for c in $(LEAVES); do test -s build/layout/$$c.gds || { echo "layout: no build/layout/$$c.gds (build/layout/magic.log)"; exit 1; }; done

# the whole reference at typical: trimmed VREF (vref_trimmed_v), code (code_found), supply current (idd_na);
# the drawn leaves first, since the configuration simulates them extracted
sim: kit logic layout
	signoff sim signoff/partrim.toml trim --corner tt_27C_1v80 --samples 0

# the model bench's block runs at each corner and the comparator's 30 offset samples, then 1000
# draws of process and mismatch through the model and the search (model/trim_yield.py)
YIELD_DIR := build/yield
yield: kit logic layout
	rm -rf $(YIELD_DIR)
	for c in tt_27C_1v80:tt ss_0C_1v40:ss ff_70C_1v95:ff; do \
	  signoff sim signoff/partrim.toml model --corner $${c%%:*} --out $(YIELD_DIR)/model.$${c##*:} || exit 1; done
	signoff sim signoff/partrim.toml comp --corner tt_27C_1v80 --samples 30 -j 2 --out $(YIELD_DIR)/comp
	$(PYTHON) -m model.trim_yield $(YIELD_DIR) --draws 1000 --seed 1 > $(YIELD_DIR)/yield_record.txt
	cp $(YIELD_DIR)/yield_record.txt doc/yield_record.txt

RUN ?= build/signoff/partrim
plots:
	$(PYTHON) -m measure.plots $(RUN) --record doc/yield_record.txt --out doc/img

test:
	$(PYTHON) -m pytest -q tests

# everything from source (the flow unless its netlist is current, layout and logic side by side;
# kit and the logic bench take the routed netlist), pytest, then signoff run on both
# configurations side by side (SIGNOFF FAIL or ERROR exits non-zero and stops here; SIGNOFF OPEN
# exits 0), then the pending list
check: clean-signoff
	$(MAKE) --no-print-directory -j3 $(ROUTED_HD) layout logic
	$(MAKE) --no-print-directory kit test
	@rm -f build/signoff_core.log; \
	signoff run signoff/partrim_core.toml > build/signoff_core.log 2>&1 & core=$$!; \
	echo "--- signoff run signoff/partrim.toml (signoff/partrim_core.toml beside it, its log after)"; \
	signoff run signoff/partrim.toml; rc=$$?; wait $$core; rc_core=$$?; \
	echo "--- signoff run signoff/partrim_core.toml"; cat build/signoff_core.log; \
	test $$rc -eq 0 && test $$rc_core -eq 0
	@$(MAKE) --no-print-directory pending

clean-signoff:
	rm -rf build/signoff

pending:
	@echo "--- signoff/pending"; cat signoff/pending

clean:
	rm -rf build
