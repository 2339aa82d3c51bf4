# partrim_logic: ORFS configuration of the trim search and decoder on sky130_fd_sc_hd, the stock flow.
PARTRIM_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = partrim_logic
export DESIGN_NICKNAME = partrim_logic
export PLATFORM        = sky130hd
export NUM_CORES       = 2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PARTRIM_ROOT)/rtl/partrim_sar.sv $(PARTRIM_ROOT)/rtl/partrim_decode.sv \
                       $(PARTRIM_ROOT)/rtl/partrim_logic.sv
export SDC_FILE      = $(PARTRIM_ROOT)/flow/constraint.sdc
# the SDC is in ns; ORFS would read its period as ps
export ABC_CLOCK_PERIOD_IN_PS = 50000000

# both repaired: ss at the lowest supply (1.40 V, -40 C slower than 100 C), ff at the highest
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# no buffers at the ports: they leak into the nA budget, and the pins are static or slow (constraint.sdc)
export DONT_BUFFER_PORTS = 1
# the stock tree without its dummy load (a bufinv_16 on a leaf net, leaking and doing no work)
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

# port budgets from the built tree: repair after it, in the hook
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL  = $(PARTRIM_ROOT)/flow/post_cts.tcl
export PARTRIM_SDC   = $(SDC_FILE)

# conb_1 beside some cells breaks npc.2: a site of room each side at every legalisation
export PRE_DETAIL_PLACE_TCL = $(PARTRIM_ROOT)/flow/conb_pad.tcl
export PRE_CTS_TCL          = $(PARTRIM_ROOT)/flow/conb_pad.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PARTRIM_ROOT)/flow/conb_pad.tcl

# 139 cells after repair (no port buffers), 1420 um2, 48 % of the core; a stripe pair on met4 and met5, 46 pins
export DIE_AREA  = 0 0 66 66
export CORE_AREA = 5.52 5.44 60.26 59.84
