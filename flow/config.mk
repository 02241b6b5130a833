export DESIGN_NAME = linebuf_test
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/march_controller.sv \
                       $(DESIGN_DIR)/../rtl/linebuf_test.sv
export SDC_FILE      = $(DESIGN_DIR)/linebuf_test.sdc
# SDC_FILE is erased before the hook after the clock tree, which sources the SDC again.
export LINEBUF_SDC   = $(SDC_FILE)

# SYNTHESIS
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# CORNERS
# Cold is the slow side of ss in this kit, so ss_n40C_1v60 is slower than ss_100C_1v60. The fastest Liberty
# stops at 1.95 V, under the 1.98 V top of the supply; the derate and the hold margin cover the step.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# REPAIR
export HOLD_SLACK_MARGIN      = 0.1
# The repair after the tree runs in a hook, once the port budgets follow the tree.
export SKIP_CTS_REPAIR_TIMING = 1

# FLOORPLAN
export CORE_UTILIZATION = 35
