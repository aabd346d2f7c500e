# Sequencer views from the RTL

# Included by the top Makefile, run from the project root. rtl/gombit_ctrl.sv
# becomes two views in build/ctrl: the typ-Liberty gate-level netlist typed
# out as kit-cell SPICE (gombit_ctrl.spice, .subckt gombit_ctrl) and the
# Icarus image that netlist/ctrl_cosim.spice loads into d_cosim
# (gombit_ctrl.vvp). The gate-level macro benches take the flow's routed view
# (mk/flow.mk) instead of the synthesized SPICE, which stays for comparison
# without wires. Icarus prints a "sorry" for every ifnone edge path in
# the kit's cell Verilog; those lines are dropped and any other message is
# shown.

CTRL_YOSYS ?= yosys
CTRL_IVERILOG ?= iverilog
CTRL_PYTHON ?= python3
CTRL_BUILD := build/ctrl
CTRL_CELLS = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CTRL_LIBERTY = $(CTRL_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CTRL_CELL_SPICE = $(CTRL_CELLS)/spice/sg13g2_stdcell.spice
CTRL_CELL_VERILOG = $(CTRL_CELLS)/verilog/sg13g2_stdcell.v $(CTRL_CELLS)/verilog/sg13g2_udp.v
CTRL_RTL := rtl/gombit_ctrl.sv

.PHONY: ctrl
ctrl: $(CTRL_BUILD)/gombit_ctrl_syn.v $(CTRL_BUILD)/gombit_ctrl.spice $(CTRL_BUILD)/gombit_ctrl.vvp

# Synthesize into sg13g2_stdcell
$(CTRL_BUILD)/gombit_ctrl_syn.v $(CTRL_BUILD)/gombit_ctrl_syn.json &: $(CTRL_RTL) scripts/ctrl_synth.tcl $(CTRL_LIBERTY) mk/ctrl.mk
	@test -n "$(PDK_ROOT)" || { echo "ctrl: PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(CTRL_LIBERTY)" || { echo "ctrl: no $(CTRL_LIBERTY)" >&2; exit 1; }
	@mkdir -p $(CTRL_BUILD)
	@rm -f $(CTRL_BUILD)/gombit_ctrl_syn.v $(CTRL_BUILD)/gombit_ctrl_syn.json
	CTRL_BUILD=$(CTRL_BUILD) PDK_ROOT=$(PDK_ROOT) $(CTRL_YOSYS) -q -l $(CTRL_BUILD)/synth.log \
	  -c scripts/ctrl_synth.tcl \
	  || { echo "ctrl: synthesis failed, see $(CTRL_BUILD)/synth.log" >&2; exit 1; }
	@sed -n '/cells$$/,/Chip area/p' $(CTRL_BUILD)/gombit_ctrl_cells.txt

# Type the netlist out as kit-cell SPICE
$(CTRL_BUILD)/gombit_ctrl.spice: $(CTRL_BUILD)/gombit_ctrl_syn.json scripts/ctrl_spice.py $(CTRL_CELL_SPICE)
	@test -f "$(CTRL_CELL_SPICE)" || { echo "ctrl: no $(CTRL_CELL_SPICE)" >&2; exit 1; }
	$(CTRL_PYTHON) scripts/ctrl_spice.py $< $(CTRL_CELL_SPICE) $@

# Compile the RTL with the kit's cell models for d_cosim
$(CTRL_BUILD)/gombit_ctrl.vvp: $(CTRL_RTL) $(CTRL_CELL_VERILOG) mk/ctrl.mk
	@test -n "$(PDK_ROOT)" || { echo "ctrl: PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p $(CTRL_BUILD)
	@rm -f $@
	$(CTRL_IVERILOG) -g2012 -s gombit_ctrl -o $@ $(CTRL_RTL) $(CTRL_CELL_VERILOG) \
	  2> $(CTRL_BUILD)/iverilog.log \
	  || { cat $(CTRL_BUILD)/iverilog.log >&2; echo "ctrl: iverilog failed" >&2; exit 1; }
	@grep -v 'sorry: ifnone with an edge-sensitive path is not supported' $(CTRL_BUILD)/iverilog.log >&2 || true
