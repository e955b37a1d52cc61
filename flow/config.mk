export PLATFORM    = asap7
export DESIGN_NAME = talring_ctrl
export DESIGN_NICKNAME = talring_ctrl

export VERILOG_FILES = $(sort $(wildcard $(TALRING_ROOT)/logic/*.sv))
export SDC_FILE      = $(TALRING_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# synthesis maps at the slow library; timing and repair see both ends
export CORNER  = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# a site of padding either side splits the abutted cells into small groups, which cuts pin access in global and
# detailed routing from 44 to 12 CPU seconds each
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# repair hold past zero, because a session with both corners loaded gives the fast corner the slow latencies
export HOLD_SLACK_MARGIN = 30
export SETUP_SLACK_MARGIN = 0
