# one DQ bit's deserialiser through the stock ORFS flow on ASAP7 LVT
export PLATFORM = asap7
export DESIGN_NAME = deserialiser
export DESIGN_NICKNAME = deserialiser
export ASAP7_USE_VT = LVT

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(RELAY_ROOT)/rtl/deserialiser.sv
export SDC_FILE = $(RELAY_ROOT)/flow/deserialiser.sdc

# synthesis at the slow library; repair at slow and fast
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 10

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60
