export DESIGN_NAME = gavia_logic
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(GAVIA_ROOT)/logic/gavia_phases.sv \
                       $(GAVIA_ROOT)/logic/gavia_control.sv \
                       $(GAVIA_ROOT)/logic/gavia_logic.sv
export SDC_FILE      = $(GAVIA_ROOT)/logic/flow/gavia_logic.sdc
export GAVIA_SDC     = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

export CORNERS = slow fast

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

export POST_FLOORPLAN_TCL = $(GAVIA_ROOT)/logic/flow/clock_roots.tcl

# the Liberty's fanout limit of 8 holds in the clock trees too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.05

export MAKE_TRACKS = $(GAVIA_ROOT)/logic/flow/tracks.tcl
export FASTROUTE_TCL = $(GAVIA_ROOT)/logic/flow/fastroute.tcl

# no decap cells, which break the kit's rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
