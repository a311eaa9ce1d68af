export DESIGN_NAME = adc_digital
export PLATFORM    = sky130hd

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(sort $(wildcard $(FLOW_SOURCE)/../rtl/*.sv))
export SDC_FILE      = $(FLOW_SOURCE)/adc_digital.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow reads the period from the SDC as picoseconds, but the SDC is in nanoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# TIMING CORNERS
# Slow is ss at 1.60 V and 100 C, the nearest view below the 1.62 V supply and close to the
# 105 C hot end. Fast is ff at 1.95 V and -40 C, the nearest view to 1.98 V cold; the hold
# margin covers the last 30 mV.
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA      = 0 0 70 70
export CORE_AREA     = 5 5 65 65
export PLACE_DENSITY = 0.5
