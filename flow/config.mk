# harnix_ctrl on sky130hd

export DESIGN_NAME     = harnix_ctrl
export DESIGN_NICKNAME = harnix_ctrl
export PLATFORM        = sky130hd

# HARNIX_ROOT, the project's root, comes from benches/flow.tcl
export VERILOG_FILES = $(HARNIX_ROOT)/rtl/harnix_ctrl.sv
export SDC_FILE      = $(HARNIX_ROOT)/flow/harnix_ctrl.sdc

# SystemVerilog through slang, as the logic bench reads it
export SYNTH_HDL_FRONTEND = slang

# Adders by ABC, not mapped onto full-adder cells, whose ripple chains were
# the longest paths
export ADDER_MAP_FILE :=

# Give ABC the period here, because the flow cannot read it from an SDC that
# sets it through a variable
export ABC_CLOCK_PERIOD_IN_PS = 10000

# Slow and fast corners from the kit: ss at 1.60 V and 100 C lies below the
# project's 1.71 V, ff at 1.95 V and -40 C above its 1.89 V.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Repair with margins above the sign-off's zero
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

export OR_SEED = 1
