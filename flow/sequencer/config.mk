# ----------------------------------------------------------------------
# config.mk    stock OpenROAD flow settings of the sequencer
# ----------------------------------------------------------------------

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd

# sources, found from this file so that any work folder serves
SEQUENCER_FLOW := $(realpath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(SEQUENCER_FLOW)/../../rtl/sequencer.sv
export SDC_FILE      = $(SEQUENCER_FLOW)/constraint.sdc

# ----------------------------------------------------------------------
# Timing corners
# ----------------------------------------------------------------------

# The flow repairs both corners: slow for setup, fast for hold. They
# bracket the channel's 1.71 to 1.89 V and -20 to 70 C.
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# margin over the sign-off hold check
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------

export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.55
