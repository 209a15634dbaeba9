# SAR logic in the stock OpenROAD flow on sky130hd
FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = sar
export DESIGN_NICKNAME = sar
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FLOW_SOURCE)/../rtl/sar.sv
export SDC_FILE           = $(FLOW_SOURCE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# No ss library lies between 1.60 and 1.76 V. At 1.60 V, -40 C is slower than 100 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# The power straps on met4 and met5 repeat every 27 um, so the core holds two of each.
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 62.56
export PLACE_DENSITY = 0.5

# Repair and routing
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED = 17
