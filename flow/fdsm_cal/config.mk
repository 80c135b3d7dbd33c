# Calibration engine in the stock flow
FDSM_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export DESIGN_NAME = fdsm_cal
export DESIGN_NICKNAME = fdsm_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FDSM_ROOT)/rtl/fdsm_cal.sv
export SDC_FILE = $(FDSM_ROOT)/flow/fdsm_cal/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform takes the period for ABC only from a literal line in the SDC, so give it here
export ABC_CLOCK_PERIOD_IN_PS = 1000000

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65

# Repair both library corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The kit's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
