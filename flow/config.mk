# ==============================================================================================
# config.mk  sequencer flow configuration, sky130hd
# ==============================================================================================
# rbs_seq through the stock OpenROAD flow on sky130hd (run by flow/run.sh)
RBS_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME     = rbs_seq
export DESIGN_NICKNAME = rbs_seq
export PLATFORM        = sky130hd

export VERILOG_FILES = $(RBS_ROOT)/rtl/rbs_seq.sv
export SDC_FILE      = $(RBS_ROOT)/flow/rbs_seq.sdc
export RBS_SEQ_DELAYS = $(RBS_ROOT)/rtl/rbs_seq_delays.spice

# Timed at the slow and fast ends of the macro's supply and temperature range
LIBDIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBDIR)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES  = $(LIBDIR)/sky130_fd_sc_hd__ff_n40C_1v65.lib

# About 60 cells: a small die
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# Input ports only are buffered (hold repair delays them); outputs meet the periphery directly
export BUFFER_PORTS_ARGS = -inputs

# No clock latency added to balance the gated latch enables against the synchroniser's clock
export CTS_ARGS = -repair_clock_nets -no_insertion_delay \
  -root_buf sky130_fd_sc_hd__clkbuf_8 -buf_list sky130_fd_sc_hd__clkbuf_8
