# Zebline sequencer flow

# find the project from this file
export PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export ZEBLINE_FLOW_DIR := $(PROJECT_DIR)/flow

# keep every work folder under build
export WORK_HOME ?= $(PROJECT_DIR)/build/flow

export DESIGN_NAME = zebline_seq
export PLATFORM = sky130hd

# read the SystemVerilog with slang
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/zebline_seq.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_DIR)/rtl
export SDC_FILE = $(ZEBLINE_FLOW_DIR)/zebline_seq.sdc

# repair at the slow and the fast corner
ZEBLINE_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(ZEBLINE_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(ZEBLINE_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# typical library for the power figures
export ZEBLINE_POWER_LIB = $(ZEBLINE_LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib

# cell models for the gate-level activity record
ZEBLINE_VERILOG_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
export ZEBLINE_CELL_MODELS = $(ZEBLINE_VERILOG_DIR)/primitives.v $(ZEBLINE_VERILOG_DIR)/sky130_fd_sc_hd.v

# kit's KLayout deck for the final GDS
export ZEBLINE_DRC_DECK = $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc

# size the floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Build the clock trees from small buffers. The default picks clkbuf_16 for the root, the
# sinks and the three delay buffers that balance the gated tree against the free one, and the
# free ones toggle on every edge whether a calibration runs or not.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4

export OR_SEED = 1
