FLOW_SOURCE := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# DESIGN
export DESIGN_NAME        = band_search
export DESIGN_NICKNAME    = band_search
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_SOURCE)/../rtl/band_search.sv
export SDC_FILE           = $(FLOW_SOURCE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# the stock flow repairs one corner unless both are named
export CORNERS = slow fast

# FLOORPLAN
# the power ring wants a core of 100 um or more, 20 um inside the die; with the band check the
# synthesised cells take about 13,300 um2, so the core is 170 um square (about 0.46 of it)
export DIE_AREA      = 0 0 210 210
export CORE_AREA     = 20 20 190 190
export PLACE_DENSITY = 0.55

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export MAKE_TRACKS   = $(FLOW_SOURCE)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# REPAIR
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05
export TNS_END_PERCENT    = 100

# FINISH
# decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
