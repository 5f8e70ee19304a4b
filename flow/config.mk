export PLATFORM    = asap7
export DESIGN_NAME = rx_logic

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

# SOURCES
export VERILOG_FILES      = $(addprefix $(RTL_DIR)/,deser2.sv cdr_filter.sv offset_trim.sv rdac_cal.sv eye_sweep.sv \
                              prbs_check.sv sequencer.sv regs.sv bc_serial.sv rx_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/rx_logic.sdc
# The stages after synthesis unset SDC_FILE, so the hooks find the constraints here.
export LOGIC_SDC          = $(FLOW_DIR)/rx_logic.sdc

# The platform maps every adder onto a ripple of full-adder cells, which left 1.5 ns carry chains
# at the slow corner. Without the map, Yosys builds a prefix carry and ABC times it.
export ADDER_MAP_FILE =

# CORNERS
# The platform defaults to the fast library, so synthesis is pointed at the slow one.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# REPAIR
# The stock repair after the tree would run before the port budgets follow the tree, so the
# post-CTS hook repairs instead, once it has read the constraints again. Once the worst path
# stalls, only the worst 5% of the failing endpoints are worked on, which bounds the run.
export HOLD_SLACK_MARGIN      = 10
export TNS_END_PERCENT        = 5
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# CLK750
# Outputs are not buffered, because the tree builder skips a clock net that holds a resizer
# buffer, and the clk750 port's buffer would be one.
export BUFFER_PORTS_ARGS  = -inputs
export POST_FLOORPLAN_TCL = $(FLOW_DIR)/floorplan.tcl
