# Clezta sequencer on sky130hd

FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
HD_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design
export DESIGN_NAME = seq
export DESIGN_NICKNAME = clezta_seq
export PLATFORM = sky130hd
export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/seq.sv
export SDC_FILE = $(FLOW_SOURCE)/constraint.sdc

# The built-in Verilog reader misses parts of SystemVerilog, so synthesis reads through slang.
export SYNTH_HDL_FRONTEND = slang

# timing corners
# The slow and fast views lie outside the channel's 1.71..1.89 V and 0..70 C on both sides.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIBRARY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# floorplan
# About 40 % of the core is cells; the core holds at least one met5 strap of the 27.2 um pitch.
export DIE_AREA = 0 0 62 62
export CORE_AREA = 5.52 5.44 56.58 57.12
export PLACE_DENSITY = 0.6
