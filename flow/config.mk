export DESIGN_NAME = wake_seq
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(abspath $(FLOW_DIR)../rtl/wake_seq.sv)
export SDC_FILE = $(FLOW_DIR)wake_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# the stock power grid needs a core wider than CORE_UTILIZATION gives
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140

# the kit's Liberty, repaired at both corners
PDK_ROOT ?= /opt/pdk
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export NUM_CORES = 1
