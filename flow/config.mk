# ------------------------------------------------------------------
# config.mk  stock OpenROAD flow settings for rx_logic
# ------------------------------------------------------------------
FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------ design
export DESIGN_NAME        = rx_logic
export DESIGN_NICKNAME    = rx_logic
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/rx_logic.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the script reads this name
export RX_LOGIC_SDC       = $(FLOW_DIR)/rx_logic.sdc

# ------------------------------------------------------------------ synthesis
# Synthesis maps with the tt Liberty, about twice as fast as ss_n40C_1v60, so abc
# aims at half of the 4 ns period.
export ABC_CLOCK_PERIOD_IN_PS = 2000

# The kit's adder map builds ripple chains of about 0.9 ns a full adder at
# ss_n40C_1v60; abc's own adders came out about 1.1 ns faster before routing.
export ADDER_MAP_FILE :=

# Delay cells (clkdlybuf4s15 is about 0.35 ns at ss) stay out of port and hold repair.
export DONT_USE_CELLS += \
    sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2 \
    sky130_fd_sc_hd__clkdlybuf4s18_1 sky130_fd_sc_hd__clkdlybuf4s18_2 \
    sky130_fd_sc_hd__clkdlybuf4s25_1 sky130_fd_sc_hd__clkdlybuf4s25_2 \
    sky130_fd_sc_hd__clkdlybuf4s50_1 sky130_fd_sc_hd__clkdlybuf4s50_2 \
    sky130_fd_sc_hd__dlygate4sd1_1   sky130_fd_sc_hd__dlygate4sd2_1 \
    sky130_fd_sc_hd__dlygate4sd3_1   sky130_fd_sc_hd__dlymetal6s2s_1 \
    sky130_fd_sc_hd__dlymetal6s4s_1  sky130_fd_sc_hd__dlymetal6s6s_1

# ------------------------------------------------------------------ corners
# The stock flow repairs one corner unless it is given both.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------ floorplan and repair
export CORE_UTILIZATION  = 40
export HOLD_SLACK_MARGIN = 0.05

# At the platform's 0.60 the incremental global route after timing repair
# overflowed two gcells beside the clock root.
export PLACE_DENSITY     = 0.50

# Port budgets count from the built tree, so timing repair after CTS runs in
# post_cts.tcl once the SDC has been read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
