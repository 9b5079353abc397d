# Logic flow configuration
# Set the design for ORFS on asap7 (flow/run.sh passes BEGLO_ROOT, WORK_HOME and NUM_CORES)
export PLATFORM    = asap7
export DESIGN_NAME = beglo_ctrl
export DESIGN_NICKNAME = beglo_ctrl

# SystemVerilog through read_slang, built into this Yosys (no plugin to load)
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(BEGLO_ROOT)/rtl/beglo_start_band_pkg.sv \
                       $(BEGLO_ROOT)/rtl/beglo_rst_sync.sv \
                       $(BEGLO_ROOT)/rtl/beglo_ctrl.sv
export SDC_FILE = $(BEGLO_ROOT)/flow/constraint.sdc

# The kit's low-threshold cells, as the IP's transistors are: with the regular ones dec's half-period
# path missed setup at the slow corner by 31 ps after routing (notes/failures.md)
export ASAP7_USE_VT = LVT

# Synthesis against the slow Liberty (the platform's default corner is the fast one); placement,
# repair, the tree, routing and the reports at both corners: slow = WC (SS, 0.63 V, 100 C),
# fast = BC (FF, 0.77 V, 0 C). read_liberty.tcl takes <CORNER>_LIB_FILES for each of CORNERS.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Map for dec's half-period path (ref fall + 60.7 ps to the next rise, less the 20 ps uncertainty),
# the tightest one: ORFS reads ABC's target from a literal -period only, which this SDC doesn't write
export ABC_CLOCK_PERIOD_IN_PS = 1800

# Repair to the bench's budgets (slack >= 50 ps at both corners) with some room (ps, asap7's unit)
export SETUP_SLACK_MARGIN = 80
export HOLD_SLACK_MARGIN  = 65

# Repair after the tree in a fresh session, hold then setup (flow/tree_repair.tcl)
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_GLOBAL_ROUTE_TCL = $(BEGLO_ROOT)/flow/tree_repair.tcl

# Leave the router room: under signoff the flow has one core (nproc = 1), and at 40 % and 0.60
# detail routing alone took 7..9 minutes; at 30 % and 0.45 one violation is left after the
# first pass (run by hand at one core, 2026-12-25: 11.8 minutes in all, setup 176.94 ps, hold 59.56 ps)
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.45

# After the final report: each corner's worst paths and electrical violators, one section each
# (flow/corners.tcl writes reports/.../6_corners.rpt for flow/read_reports.py)
export POST_FINAL_REPORT_TCL = $(BEGLO_ROOT)/flow/corners.tcl
