# Paths count from this file's own folder, where run.py puts the SDC, the hook and a copy of the RTL.
FLOW_SOURCE := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = falrake_logic
export DESIGN_NICKNAME = falrake_logic
export PLATFORM = asap7

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(FLOW_SOURCE)/,$(file < $(FLOW_SOURCE)/rtl/files.f))
export SDC_FILE = $(FLOW_SOURCE)/falrake_logic.sdc

# CORNERS
# Synthesis maps on the slow libraries, and the flow times and repairs both corners in one session.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# FLOORPLAN
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.5

# HOOKS
export POST_SYNTH_TCL = $(FLOW_SOURCE)/keep_word_clock.tcl
