# fd_ctrl through the OpenROAD flow scripts on IHP SG13G2 (sg13g2_stdcell).
# Run with flow/run.sh, which calls $(FLOW_HOME)/Makefile with this file as DESIGN_CONFIG and
# WORK_HOME in a work folder, so every result lands there. Paths here count from this file's
# folder, so a copy of the project (a planted fault) synthesises its own RTL.
FD_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
FD_ROOT     := $(abspath $(FD_FLOW_DIR)/..)

export DESIGN_NAME     = fd_ctrl
export DESIGN_NICKNAME = fd_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FD_ROOT)/rtl/fd_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FD_FLOW_DIR)/fd_ctrl.sdc
# SCLK, the first clock of the SDC: ABC maps for its 20 ns period.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Timing repair at both ends of the range: slow (1.08 V, 125 C) for setup, fast (1.32 V,
# -40 C) for hold, in one session (the stock flow repairs one corner otherwise).
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Repair beyond zero slack: 0.1 ns for setup, 0.2 ns for hold. With a 0.1 ns hold margin the
# shift register kept 0.099 ns of hold slack at the fast corner in benches/flow.sh's
# one-corner timing (the flow repairs in a two-corner session).
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.2

# Floorplan: 21 registers, a few gates and the port and output buffers take under 1,000 um2;
# the core is sized for the platform's power grid instead. At 30% utilisation the core was
# 50.88 um wide and pdngen stopped (PDN-0185: its TopMetal1 straps need 40 um after a
# 13.6 um offset); 75 um here, inside the 17.5 um margin of the power rings.
export DIE_AREA      = 0 0 110 110
export CORE_AREA     = 17.5 17.5 92.5 92.5
export PLACE_DENSITY = 0.60

# The Liberty fanout limit (8) binds the clock trees too: leaves of 8 sinks at most, and a
# buffer every 100 um from the root.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# Routing tracks on the cells' grid (0.48 um sites, 3.78 um rows of 9 x 0.42 um) on Metal1 to
# Metal5, and a global-route layer adjustment of 0.3.
export MAKE_TRACKS   = $(FD_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FD_FLOW_DIR)/fastroute.tcl

# Fill without decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Two threads at most (the machine's cores are shared).
export NUM_CORES ?= 2
