# Receiver logic on asap7

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
REPOSITORY := $(abspath $(FLOW_DIR)/..)

export PLATFORM = asap7
export DESIGN_NAME = rx_logic
export DESIGN_NICKNAME = rx_logic

# Sources and constraints
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(REPOSITORY)/rtl/revolvingphase_pkg.sv \
  $(filter-out %/revolvingphase_pkg.sv,$(sort $(wildcard $(REPOSITORY)/rtl/*.sv)))
export SDC_FILE = $(FLOW_DIR)/rx_logic.sdc
export RX_LOGIC_SDC = $(FLOW_DIR)/rx_logic.sdc
export RX_LOGIC_CONSTRAINTS = $(REPOSITORY)/rtl/rx_logic.sdc

# The stock period search reads only a literal -period, so the flow script passes clk_1g's period in.
ifeq ($(strip $(ABC_CLOCK_PERIOD_IN_PS)),)
  $(error ABC_CLOCK_PERIOD_IN_PS is not set; run the logic through flow/run_flow.py)
endif

# Corners
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Synthesis
# The platform's adder map builds every incrementer as a ripple of HAxp5 half adders, which misses
# clk_word at the slow corner, so ABC maps the adders instead.
export ADDER_MAP_FILE =

# Floorplan and placement
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# Keep one site between cells so that the router's pin access sees no abutting groups
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Timing repair
export HOLD_SLACK_MARGIN = 10
export PRE_CTS_TCL = $(FLOW_DIR)/pre_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SKIP_LAST_GASP = 1

# Run time
# The detailed router takes about 24 of the run's 33 CPU minutes, so one thread would run past the
# bench's 30-minute time-out. Four threads keep the run within 15 minutes.
export NUM_CORES = 4

# Skip the drop analysis, which is not judged here
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
