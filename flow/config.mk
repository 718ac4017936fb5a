# ============================================================================
# config.mk                    Stock ORFS flow of sescan_logic, sky130hd
# ============================================================================
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = sescan_logic
export DESIGN_NICKNAME = sescan_logic
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# The kit's full adders (fa_1 about 1.1 ns at the slow corner) made ripple
# chains of the vote and error counts, so the adder map is left out. Wide
# adders are wrapped and mapped as Han-Carlson prefix adders, because the
# CDR accumulator otherwise became a ripple chain of maj3 cells. The swap
# to other architectures is refused (ODB-0453, different port counts), so
# Han-Carlson stays.
export ADDER_MAP_FILE :=
export SWAP_ARITH_OPERATORS = 1
export OPENROAD_HIERARCHICAL = 1

# The clock root gate of clk100 is put in after synthesis, so synthesis
# sees clk200 alone and the whole SDC is read once the gate is there.
export SDC_FILE       = $(FLOW_DIR)/synth.sdc
export LOGIC_SDC      = $(FLOW_DIR)/sescan_logic.sdc
export POST_SYNTH_TCL = $(FLOW_DIR)/clock_root.tcl

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan, placement and repair
# ----------------------------------------------------------------------------
export CORE_UTILIZATION  = 35
export PLACE_DENSITY     = 0.45
export TNS_END_PERCENT   = 5

# One free site each side of every cell leaves room for pin access, which
# makes each pin access search about three times cheaper.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Hold is repaired to 0.2 ns, because the routed clock tree moved the fast
# corner's host outputs by up to 0.18 ns against the repair's estimate.
export HOLD_SLACK_MARGIN = 0.2

# Global route keeps most signals off met1, which the cell pins crowd, because
# the detailed router met thousands of met1 shorts on lighter adjustments. The
# file is read at the floorplan and the adjustments travel in the database.
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The detailed router takes the pin access of global route from the database
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/pin_access.tcl

# Timing repair after the tree runs in post_cts.tcl, behind the SDC read
# again on the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# Slack at each corner and the derate in force, after the final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_timing.tcl

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
export OR_SEED   = 1
export NUM_CORES ?= 4
