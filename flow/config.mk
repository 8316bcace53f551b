# relay_die through the stock ORFS flow on ASAP7 LVT
export PLATFORM = asap7
export DESIGN_NAME = relay_die
export DESIGN_NICKNAME = relay_die
export ASAP7_USE_VT = LVT

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(RELAY_ROOT)/rtl/,relay_pkg.sv prbs7_gen.sv prbs7_chk.sv \
	offset_cal.sv line_cal.sv deskew.sv gearbox.sv sideband.sv relay_ctrl.sv sequencer.sv regs.sv \
	relay_die.sv)
export SDC_FILE = $(RELAY_ROOT)/flow/relay_die.sdc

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
# a site each side eases pin access on M1 and M2, where the router's first-pass violations lie
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
