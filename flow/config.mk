export DESIGN_NAME = soave_logic
export DESIGN_NICKNAME = soave_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/soave_encoder.sv $(DESIGN_DIR)/../rtl/soave_calibration.sv \
	$(DESIGN_DIR)/../rtl/soave_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# SDC_FILE is unset in the post-cts step, so the constraints are passed again under a name of their own
export LOGIC_SDC = $(DESIGN_DIR)/constraint.sdc

# abc maps for area and gets the period in ps, since the flow would read the SDC's 100 ns as 100 ps
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 100000

# corners
#
# the supply VDDD spans 1.62 to 1.98 V and -40 to 125 C. The kit's ss views at 1.60 V exist only at -40 C
# and 100 C, and at that supply the cold one is the slower on most arcs (temperature inversion, a median of
# 6% over the 100 C view), so ss_n40C_1v60 is the slow corner. No view exists at 125 C. The hot end is
# covered only if 125 C stays faster than -40 C at 1.60 V, as 100 C does, which the kit can't confirm.
#
# ff_n40C_1v95 is the fastest view. It is 30 mV short of 1.98 V, which on the kit's 1.76 to 1.95 V slope is
# worth about 2.5% of cell delay. The 5% early derate is larger than that gap, but it is there for on-chip
# variation and is not counted as covering it.
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set)
endif

# two threads, since the flow shares the machine with the analog benches in a signoff run
export NUM_CORES = 2

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# timing repair after the tree
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl

# slack of each corner
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
