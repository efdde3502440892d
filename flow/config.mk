# fujin_sar through the stock ORFS flow for ihp-sg13g2

export DESIGN_NAME = fujin_sar
export DESIGN_NICKNAME = fujin_sar
export PLATFORM = ihp-sg13g2

export FUJIN_FLOW = $(dir $(realpath $(DESIGN_CONFIG)))
export FUJIN_ROOT = $(realpath $(FUJIN_FLOW)/..)

export VERILOG_FILES = $(FUJIN_ROOT)/rtl/fujin_sar.sv
export SDC_FILE = $(FUJIN_FLOW)/constraint.sdc

# The RTL's behavioural gate is swapped for the kit's latch clock gate here
# only, so that Icarus keeps simulating the RTL as written.
export SYNTH_CANONICALIZE_TCL = $(FUJIN_FLOW)/clock_gate.tcl
export FUJIN_CLOCK_GATE = $(FUJIN_FLOW)/fujin_clock_gate.v

# Slow and fast corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The block is kept large and mostly empty for the global density rules
# (35% on Activ and Metal1 to Metal5). The kit's fill reaches about 45% in
# empty rows and in the margin outside the power ring, but much less in the
# ring itself and along the pin wires, and at 20% utilization with the stock
# margin Metal2 to Metal5 stayed under 35%.
export CORE_UTILIZATION = 10
export CORE_MARGIN = 60
export PLACE_DENSITY = 0.6

# Stock metal fill, topped up later by the kit's fill
export USE_FILL = 1

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Worst paths at each corner
export POST_FINAL_REPORT_TCL = $(FUJIN_FLOW)/final_reports.tcl

# Routing
export MAKE_TRACKS = $(FUJIN_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(FUJIN_FLOW)/fastroute.tcl
