# SAFRO enable control on the stock sky130hd flow
export DESIGN_NAME = safro_ctrl
export DESIGN_NICKNAME = safro_ctrl
export PLATFORM = sky130hd

FLOW_FOLDER := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(abspath $(FLOW_FOLDER)/../rtl/safro_ctrl.sv)
export SDC_FILE = $(FLOW_FOLDER)safro_ctrl.sdc
export IO_CONSTRAINTS = $(FLOW_FOLDER)pins.tcl

# A core of 40 um a side is the smallest that the platform's met4 and met5 straps fit. Its edges lie on the site
# grid (0.46 by 2.72 um), so that it holds 15 whole rows, and it sits against the left edge, so that the
# registers behind gate and rdy can sit close to their pins.
export DIE_AREA = 0 0 60 46
export CORE_AREA = 2.3 2.72 42.32 43.52

# repair at both sign-off corners
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Fill cells only. Decap cells would each add transistors to the top level's simulation.
export FILL_CELLS = sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_8

export NUM_CORES = 2


# Every register is a dfrtp behind one clkinv_4 on clk (cts.tcl): dfrtn_1, the only falling-edge register
# with reset, is too slow from clk's slow edge to reach the driver within half a period at ss_100C_1v60. The
# stock tree is left out, and the ports are left unbuffered, for the same reason.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfrtn_1
export DONT_BUFFER_PORTS = 1
export PRE_CTS_TCL = $(FLOW_FOLDER)cts.tcl
export CTS_ARGS = -clk_nets clk
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_FOLDER)repair.tcl
export POST_DETAIL_ROUTE_TCL = $(FLOW_FOLDER)route.tcl
