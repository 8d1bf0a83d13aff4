export DESIGN_NAME     = nelta_encoder
export DESIGN_NICKNAME = nelta_encoder
export PLATFORM        = sky130hd

export PROJECT_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))..)

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/nelta_encoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/encoder.sdc

# SDC_FILE is erased from the environment before CTS, so the post-CTS script reads this copy.
export ENCODER_SDC = $(SDC_FILE)

# CORNERS
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA      = 0 0 70 70
export CORE_AREA     = 5.52 5.44 64.4 62.56
export PLACE_DENSITY = 0.45

# TIMING REPAIR
# The stock CTS repair runs before the port budgets can follow the tree, so it is skipped
# and redone in the post-CTS script after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/encoder_post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.15
export TNS_END_PERCENT        = 100

# CELLS
# Left to itself, buffer_ports put a delay cell (clkdlybuf4s15, 0.4 ns) on every port. The
# four-high stacks of the cells below took 0.6 ns to 1.1 ns at ss_100C_1v60, where the
# thermometer lines leave about 2 ns to the register.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
export DONT_USE_CELLS += sky130_fd_sc_hd__or4_* sky130_fd_sc_hd__or4b_* sky130_fd_sc_hd__or4bb_* \
    sky130_fd_sc_hd__nor4_* sky130_fd_sc_hd__nor4b_* sky130_fd_sc_hd__nor4bb_* \
    sky130_fd_sc_hd__o41a_* sky130_fd_sc_hd__o41ai_*
