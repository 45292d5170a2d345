# globoost control logic, ORFS configuration

export DESIGN_NAME = globoost_ctrl
export PLATFORM = sky130hd

# find the project from this file
GLOBOOST_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export GLOBOOST_ROOT

export VERILOG_FILES = $(GLOBOOST_ROOT)/rtl/globoost_ctrl.sv
export SDC_FILE = $(GLOBOOST_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at the slow and fast corners that the timing bench reads
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair to 0.1 ns of slack, so that each corner timed alone on the routed
# parasitics keeps a margin over the flow's own figure.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Fix the die rather than derive it from utilisation, because a core sized to
# a few cells would be narrower than the pitch of the met4 and met5 straps.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.3

# pad conb_1 before every legalisation
export PRE_DETAIL_PLACE_TCL = $(GLOBOOST_ROOT)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(GLOBOOST_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(GLOBOOST_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(GLOBOOST_ROOT)/flow/padding.tcl

# drive the clock from the port, then repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(GLOBOOST_ROOT)/flow/post_cts.tcl

# Buffer only the inputs. An output buffer would add its delay to EN1 and EN2,
# and each output drives one short wire to the next block.
export BUFFER_PORTS_ARGS = -inputs

# The kit's clkdlybuf4s15_1 breaks licon.8a in Magic's full rules, and the
# flow picks it for port buffers, so keep the whole family out.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2 \
    sky130_fd_sc_hd__clkdlybuf4s18_1 sky130_fd_sc_hd__clkdlybuf4s18_2 \
    sky130_fd_sc_hd__clkdlybuf4s25_1 sky130_fd_sc_hd__clkdlybuf4s25_2 \
    sky130_fd_sc_hd__clkdlybuf4s50_1 sky130_fd_sc_hd__clkdlybuf4s50_2

# run on one thread
export NUM_CORES = 1
