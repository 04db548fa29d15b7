# ----------------------------------------------------------------------------
# config.mk : stock flow settings for telvane_ctrl
# ----------------------------------------------------------------------------
PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME     = telvane_ctrl
export DESIGN_NICKNAME = telvane_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/telvane_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# No sky130_fd_sc_hd Liberty goes below 1.28 V, so the slow corner is faster
# than the macro at 1.14 V and the period has to cover the difference.
SC_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v56.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# One met4 and one met5 stripe of the stock grid must cross the core.
export DIE_AREA       = 0 0 60 60
export CORE_AREA      = 5.52 5.44 54.28 54.40
export PLACE_DENSITY  = 0.55
export IO_CONSTRAINTS = $(PROJECT_ROOT)/flow/io.tcl

# The resizer's own pick for port buffers is a delay cell, which gave the
# outputs 1.9 ns edges on their wires to the analog blocks.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
export OR_SEED = 1
