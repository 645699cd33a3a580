# reset_ctrl on sky130hd through the stock OpenROAD flow (ORFS at $FLOW_HOME).
# Read by `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk`; flow/run.sh sets
# ALF_ROOT (the project's root) and WORK_HOME (under build/flow) before it calls make.

export DESIGN_NAME     = reset_ctrl
export DESIGN_NICKNAME = reset_ctrl
export PLATFORM        = sky130hd

# SystemVerilog (int parameters, logic, always_ff, $clog2): the slang front end, which is
# built into Yosys (read_slang). The sequencer sizes are the RTL's defaults (10, 20).
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(ALF_ROOT)/rtl/reset_ctrl.sv
export SDC_FILE           = $(ALF_ROOT)/flow/reset_ctrl.sdc

# Two corners, repaired together: slow (ss, 1.60 V, 100 C: the lowest supply and the
# hottest library at or beyond 1.62 V and 85 C) and fast (ff, 1.95 V, -40 C: the fastest
# library; the kit has none at 1.98 V).
SKY130HD_LIB_DIR      = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Some 60 cells: a fixed 60 um square die keeps two met4 and two met5 straps of the
# platform's grid (pitch 27 um) over the core and room for eight pins on its edges.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.50

# Hold is repaired to 0.15 ns over the derated fast corner (room for the difference
# between the flow's RC estimate and the kit's min RC rules); setup to 0.1 ns.
export HOLD_SLACK_MARGIN  = 0.15
export SETUP_SLACK_MARGIN = 0.1

# One seed for every step that takes one: reruns agree.
export OR_SEED = 42
