# Stock OpenROAD flow for galmo_controller on sky130hd
# scripts/flow.tcl fills in the @...@ fields and writes the result into its work folder.

export DESIGN_NAME = galmo_controller
export DESIGN_NICKNAME = galmo_controller
export PLATFORM = sky130hd

export VERILOG_FILES = @ROOT@/rtl/galmo_controller.sv
export SDC_FILE = @ROOT@/flow/constraint.sdc

# Yosys's own reader lacks parts of SystemVerilog, so read it through slang
export SYNTH_HDL_FRONTEND = slang

export WORK_HOME = @WORK@
export FLOW_VARIANT = base
export NUM_CORES = 2
export OR_SEED = 1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Corners
# The cells are slower cold than hot at 1.60 V, so the cold ss view bounds the channel's
# 1.62 V and -20 C. ff at 1.95 V is the kit's highest supply, and its cold view has the
# faster flops.
export CORNERS = slow fast
export SLOW_LIB_FILES = @LIBERTY@/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = @LIBERTY@/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair aims 0.3 ns past zero, because the flow times with nominal wiring and the slow
# corner is judged with the kit's worst RC rules.
export SETUP_SLACK_MARGIN = 0.3
export HOLD_SLACK_MARGIN = 0.1

# Adders
# The decimator adds total and product (34 bits) in one tick. The extracted full adders of the
# platform map and flat ABC left that path 2 ns short at the slow corner, so each adder is
# kept as its own operator with the prefix architectures, Kogge-Stone first, and the resizer
# may swap between them. That needs the hierarchical database.
export ADDER_MAP_FILE =
export SWAP_ARITH_OPERATORS = 1
export OPENROAD_HIERARCHICAL = 1
export SYNTH_WRAPPED_ADDERS = KOGGE_STONE,SKLANSKY,HAN_CARLSON,BRENT_KUNG

# Cells with long pfet stacks, and maj3, are 2.5 to 2.8 times slower at the slow corner than
# at the typical one that synthesis sees, so they are kept out.
export DONT_USE_CELLS += \
    sky130_fd_sc_hd__maj3_* \
    sky130_fd_sc_hd__or3_* sky130_fd_sc_hd__or3b_* \
    sky130_fd_sc_hd__or4_* sky130_fd_sc_hd__or4b_* sky130_fd_sc_hd__or4bb_* \
    sky130_fd_sc_hd__nor3_* sky130_fd_sc_hd__nor3b_* \
    sky130_fd_sc_hd__nor4_* sky130_fd_sc_hd__nor4b_* sky130_fd_sc_hd__nor4bb_* \
    sky130_fd_sc_hd__o41a_* sky130_fd_sc_hd__o41ai_* \
    sky130_fd_sc_hd__o311a_* sky130_fd_sc_hd__o311ai_* \
    sky130_fd_sc_hd__o2111a_* sky130_fd_sc_hd__o2111ai_* \
    sky130_fd_sc_hd__a2111o_* sky130_fd_sc_hd__a2111oi_* \
    sky130_fd_sc_hd__mux4_*

# Port budgets follow the clock tree, so timing is repaired after the tree in our own hook
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = @ROOT@/flow/post_cts.tcl
export CONTROLLER_SDC = @ROOT@/flow/constraint.sdc
