# KHABIT sequencer through the stock ORFS flow on ihp-sg13g2, run out of tree by flow/run_flow.py:
#   make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=<run folder> KHABIT_ROOT=<repository>
# Nothing from ORFS is copied here; the platform's own files are used where not overridden below.

KHABIT_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
KHABIT_ROOT ?= $(abspath $(KHABIT_FLOW)/..)

export DESIGN_NAME     = khabit_sequencer
export DESIGN_NICKNAME = khabit_sequencer
export PLATFORM        = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(KHABIT_ROOT)/rtl/khabit_sequencer.sv
export SDC_FILE      = $(KHABIT_FLOW)/khabit_sequencer.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs: the hook finds the SDC under this name.
export KHABIT_SDC    = $(KHABIT_FLOW)/khabit_sequencer.sdc

# Time and repair at both of the kit's Liberty corners, not only the typical one.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.5
export HOLD_SLACK_MARGIN  = 0.1

# Floorplan: a small block, plenty of room. A site of padding on each side of every cell and a
# low density spread the pins: detailed routing then starts with fewer violations and takes about
# 110 s instead of 250 s.
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.45
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Clock tree: Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE     = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE     = 100
# Port budgets follow the built tree: the hook re-reads the SDC after CTS, then repairs.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KHABIT_FLOW)/post_cts.tcl

# Tracks on the cells' grid (0.48 in x, 0.42 in y), and global routing with 30 % of each layer held back
export MAKE_TRACKS   = $(KHABIT_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(KHABIT_FLOW)/fastroute.tcl

# Fillers without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
