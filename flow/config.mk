# ------------------------------------------------------------------------------
# config.mk  ORFS configuration of the sequencer on sky130hd
# ------------------------------------------------------------------------------
FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- design ----
export DESIGN_NAME            = sequencer
export PLATFORM               = sky130hd
export VERILOG_FILES          = $(PROJECT_DIR)/rtl/sequencer.sv
export SDC_FILE               = $(FLOW_DIR)/constraint.sdc

# ORFS would read the period from the SDC with sed, which sees only "$period".
export ABC_CLOCK_PERIOD_IN_PS = 50000

# ---- corners ----
# The stock flow repairs one corner unless it is given both. The slow view is
# below the 1.62 V of ss_cold. The kit has no view at 125 C, and at full
# supply its cold ff view is the faster one, so that view serves for hold.
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES         = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- floorplan ----
# The met4 and met5 straps repeat every 27.2 um, so the core keeps two of each.
# Its corners sit on the unithd site grid (0.46 by 2.72 um).
export DIE_AREA               = 0 0 70 70
export CORE_AREA              = 10.12 10.88 59.80 59.84
export PLACE_DENSITY          = 0.40

# ---- placement ----
# Left to itself, port buffering picks clkdlybuf4s15_1, a delay cell.
export BUFFER_PORTS_ARGS      = -buffer_cell sky130_fd_sc_hd__buf_2

# ---- repair ----
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.2
