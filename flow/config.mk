# ============================================================================
# config.mk    OpenROAD flow settings of the sequencer
# ============================================================================

PROJECT := $(abspath $(dir $(DESIGN_CONFIG))..)
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT)/rtl/sequencer.sv
export SDC_FILE      = $(PROJECT)/flow/constraint.sdc

# ----------------------------------------------------------------------------
# Liberty corners
# ----------------------------------------------------------------------------
# The flow repairs one corner unless both are named here.

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The die is sized for the 83 pins rather than for the cells.

export DIE_AREA      = 0 0 90 90
export CORE_AREA     = 10 10 80 80
export PLACE_DENSITY = 0.5

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
# The preset flops take about 3 ns from clock to Q at the slow corner, twice
# the reset flops, so pre and ready are mapped to reset flops with inverters.

export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_1 sky130_fd_sc_hd__dfstp_2 \
                         sky130_fd_sc_hd__dfstp_4 sky130_fd_sc_hd__dfsbp_1 \
                         sky130_fd_sc_hd__dfsbp_2 sky130_fd_sc_hd__dfbbp_1 \
                         sky130_fd_sc_hd__dfbbn_1 sky130_fd_sc_hd__dfbbn_2
