# Sequencer through the kit's stock OpenROAD flow

# Included by the top Makefile, run from the project root. flow/run.sh takes
# rtl/gombit_ctrl.sv through ORFS ($(FLOW_HOME), platform ihp-sg13g2) into
# build/flow/orfs, synthesizing it in the same run, and prints its figures to
# build/flow/figures.txt; the routed netlist and its SPEF become
# build/flow/gombit_ctrl.spice (.subckt gombit_ctrl), the same pins as the
# synthesized view, which the gate-level macro benches include. The flow's own
# make runs without this one's flags and variables.

FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
FLOW_PYTHON ?= python3
FLOW_BUILD := build/flow
FLOW_RESULTS := $(FLOW_BUILD)/orfs/results/ihp-sg13g2/gombit_ctrl/base
FLOW_CELL_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
FLOW_SOURCES := rtl/gombit_ctrl.sv scripts/ctrl_synth.tcl $(wildcard flow/*.mk flow/*.tcl flow/*.sdc flow/*.sh) \
  scripts/flow_figures.py scripts/ctrl_spice.py mk/flow.mk

.PHONY: flow
flow: $(FLOW_BUILD)/gombit_ctrl.spice

# Route the sequencer and time it at both corners
$(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef $(FLOW_BUILD)/figures.txt &: $(FLOW_SOURCES)
	@mkdir -p $(FLOW_BUILD)
	env -u MAKEFLAGS -u MFLAGS -u MAKEOVERRIDES -u MAKELEVEL flow/run.sh $(FLOW_BUILD)/orfs > $(FLOW_BUILD)/figures.txt.new
	@mv $(FLOW_BUILD)/figures.txt.new $(FLOW_BUILD)/figures.txt
	@cat $(FLOW_BUILD)/figures.txt

# Type the routed netlist out as kit-cell SPICE with its wire capacitance
$(FLOW_BUILD)/gombit_ctrl.spice: $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef rtl/gombit_ctrl.sv scripts/ctrl_spice.py
	@test -f "$(FLOW_CELL_SPICE)" || { echo "flow: no $(FLOW_CELL_SPICE)" >&2; exit 1; }
	$(FLOW_PYTHON) scripts/ctrl_spice.py $(FLOW_RESULTS)/6_final.v $(FLOW_CELL_SPICE) $@ \
	  --spef $(FLOW_RESULTS)/6_final.spef --rtl rtl/gombit_ctrl.sv
