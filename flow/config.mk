# ----------------------------------------------------------------------------
# config.mk  ORFS design configuration of the sequencer
# ----------------------------------------------------------------------------

FLOW_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT    := $(abspath $(FLOW_CONFIG_DIR)/..)
PDK_ROOT        ?= /opt/pdk
KIT_LIBERTY     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- design ----------------------------------------------------------------
export DESIGN_NAME     = agorom_seq
export DESIGN_NICKNAME = agorom_seq
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(PROJECT_ROOT)/rtl/agorom_seq.sv
export SDC_FILE        = $(FLOW_CONFIG_DIR)/agorom_seq.sdc

# ---- corners ---------------------------------------------------------------
# ss at 1.60 V and -40 C lies below the specification's ss 1.62 V -40 C.
# The kit has no ff file above 1.95 V, and at 1.95 V the -40 C file leaves
# this block less hold slack than the 100 C one, so it stands for ff 1.98 V
# 85 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ---- floorplan -------------------------------------------------------------
export DIE_AREA      = 0 0 50 50
export CORE_AREA     = 5.52 5.44 44.62 43.52
export PLACE_DENSITY = 0.5

# ---- always-on gates -------------------------------------------------------
# QV must stay fewer stages behind PD than Q's clamp, so the SLEEP buffer
# and the three PD gates are kept as drawn and the ports get no buffer
# (flow/seq_keep.tcl). The ports drive short wires inside the macro.
export PRE_FLOORPLAN_TCL = $(FLOW_CONFIG_DIR)/seq_keep.tcl
export DONT_BUFFER_PORTS = 1

# ---- placement and clock tree ---------------------------------------------

# A dummy load cell from the tree builder has an open output, and the final
# report's clock-tree picture then stops and waits forever (GUI-0111).
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

# ---- run -------------------------------------------------------------------
export NUM_CORES = 2
