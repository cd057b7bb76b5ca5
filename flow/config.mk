export DESIGN_NAME = phase_generator
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export VERILOG_FILES = $(PROJECT_DIR)/rtl/phase_generator.sv
export SYNTH_HDL_FRONTEND = slang

# maps OPENROAD_CLKGATE in the RTL onto the kit's sg13g2_lgcp_1, not a plain wire
export VERILOG_DEFINES = -D OPENROAD_CLKGATE
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# the stage scripts erase SDC_FILE before clock tree synthesis
export PHASE_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.02

# A fixed die, because the stock power grid needs a core of at least 53 um for its top straps.
export DIE_AREA = 0 0 96 96
export CORE_AREA = 17.76 18.9 78.24 75.6
export PLACE_DENSITY = 0.55

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The stock arguments balance every gated net of the clock against the rings with delay chains and
# dummy loads, which push the ring clock a third of a period behind the windows.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size $(CTS_CLUSTER_SIZE) \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -dont_use_dummy_load -no_insertion_delay
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Reset gates the windows ahead of the phase ports, which are their own reference pins, and
# report_checks -from then never ends.
export SKIP_REPORT_METRICS = 1

# routing
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fillers go in before detailed routing, so the router sees them, and the decap cells stay out.
export FILL_CELLS =
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
