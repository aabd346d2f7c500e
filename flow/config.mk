# Sequencer in the kit's stock OpenROAD flow
#
# Read by flow/run.sh through $(FLOW_HOME)/Makefile. Paths count from the
# project root, which run.sh passes as PROJECT.

export DESIGN_NAME = gombit_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT)/rtl/gombit_ctrl.sv

# Place and route the project's own synthesis (scripts/ctrl_synth.tcl), which
# flow/run.sh runs on the RTL in the same run and passes as SYNTH_NETLIST: the
# flow's own synthesis stops at link_design, as OpenROAD's Verilog reader takes
# the RTL's dont_touch = "true" for an integer (doc/failures.md).
ifeq ($(SYNTH_NETLIST),)
$(error SYNTH_NETLIST is not set: run the flow through flow/run.sh)
endif
export SYNTH_NETLIST_FILES = $(SYNTH_NETLIST)
export SDC_FILE = $(PROJECT)/flow/gombit_ctrl.sdc

# Repair at the slow and the fast Liberty corner; the typ view serves synthesis
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Keep the instantiated kit cells, the hazard-free decode among them: the
# netlist carries no attributes, so dont_touch is set on the same instances
# before the floorplan
export PRE_FLOORPLAN_TCL = $(PROJECT)/flow/keep.tcl

# Repair with buf_2 and larger: with buf_1 allowed, repair_timing placed five
# buf_1 where it places two buf_2 (WLEN and x), each one more cell switching in
# every frame (a development run, doc/failures.md)
export DONT_USE_CELLS = sg13g2_buf_1

# Ports: the kept cells drive the outputs, the bench's buffers the inputs
export DONT_BUFFER_PORTS = 1

# Floorplan: a few dozen cells at 70% utilization, no ring around them. At
# 40% the wires' capacitance delayed WLEN's fall by 80 ps at ss_cold against
# the same cells without wires, and the wordline ended after its window;
# 70% takes 32 ps of that back and leaves one repair buffer (doc/failures.md).
# 80% fails global placement (GPL-0301).
export CORE_UTILIZATION = 70
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.85
export PDN_TCL = $(PROJECT)/flow/pdn.tcl

# Tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS = $(PROJECT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT)/flow/fastroute.tcl

# Clock tree on CLK alone
# The derived clocks x_b and half_b reach one and four pins straight from
# their registers; the tree builder crashes on x_b, which is data too. The
# clock pins are freed for the builder (flow/cts_pre.tcl); afterwards
# flow/cts_post.tcl takes its buffers out of CLK again, keeps the cells and
# repairs timing with the SDC read afresh.
export CTS_ARGS = -clk_nets CLK -buf_list {sg13g2_buf_2} -root_buf sg13g2_buf_2 \
  -distance_between_buffers 100 -no_insertion_delay -dont_use_dummy_load \
  -apply_ndr none
export PRE_CTS_TCL = $(PROJECT)/flow/cts_pre.tcl
export POST_CTS_TCL = $(PROJECT)/flow/cts_post.tcl
export SKIP_CTS_REPAIR_TIMING = 1

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
