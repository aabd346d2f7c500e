# Gombit build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG := signoff/gombit.toml
BENCH ?= access
CORNER ?= tt

.PHONY: all venv decks decks-check layout rules test signoff sim crossings cell-timing readme area clean

all: netlists ctrl flow model decks-check layout build/netlist/col16_full.spice build/netlist/gombit_core_full.spice

include mk/cells.mk
include mk/ctrl.mk
include mk/flow.mk
include mk/model.mk
include mk/sizing.mk
include mk/plots.mk

# Python environment with the packages the project imports
venv: $(VENV)/ready
$(VENV)/ready: requirements.txt
	@python3 -c "import venv, ensurepip" 2>/dev/null || { apt-get update -qq && apt-get install -y -qq python3-venv; }
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# Type out the macro decks, which are committed beside their generator; the
# gate-level decks start the routed sequencer's flip-flops, named from its netlist;
# the sense threshold bench from its own writer
decks: venv $(FLOW_BUILD)/gombit_ctrl.spice
	$(PYTHON) benches/make_decks.py benches
	$(PYTHON) -m gombit.sa benches/sa.sp

# Fail when a committed deck differs from what the generator writes
decks-check: venv $(FLOW_BUILD)/gombit_ctrl.spice
	$(PYTHON) benches/make_decks.py --check benches
	$(PYTHON) -m gombit.sa --check benches/sa.sp

# Draw the column, the row periphery and the line drivers, and the core that places them
layout: build/layout/col16.gds build/layout/rowdec.gds build/layout/drivers.gds build/layout/gombit_core.gds
build/layout/col16.gds: $(wildcard layout/*.py) | venv
	@mkdir -p build/layout
	$(PYTHON) layout/col16.py $@
build/layout/rowdec.gds: layout/rowdec.py layout/draw.py layout/frame.py | venv
	@mkdir -p build/layout
	$(PYTHON) layout/rowdec.py $@
build/layout/drivers.gds: layout/drivers.py layout/rowdec.py layout/draw.py layout/frame.py | venv
	@mkdir -p build/layout
	$(PYTHON) layout/drivers.py $@
build/layout/gombit_core.gds: layout/core.py layout/draw.py layout/frame.py build/layout/col16.gds build/layout/rowdec.gds build/layout/drivers.gds | venv
	$(PYTHON) layout/core.py $@

# Unit tests of the measurement code and the rule script
test: venv
	$(PYTHON) -m pytest -q tests

# Every configuration, every row at every corner
signoff: all
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# One bench at one corner while designing, after building only what that bench reads
SIM_COLUMN := netlists layout build/netlist/col16_full.spice build/netlist/gombit_core_full.spice
SIM_NEEDS_func := $(SIM_COLUMN) ctrl decks-check
SIM_NEEDS_func_inverse := $(SIM_NEEDS_func)
SIM_NEEDS_droop := $(SIM_NEEDS_func)
SIM_NEEDS_clockstop := $(SIM_NEEDS_func)
SIM_NEEDS_access := $(SIM_COLUMN) ctrl flow decks-check
SIM_NEEDS_energy := $(SIM_NEEDS_access)
SIM_NEEDS_standby := $(SIM_NEEDS_access)
SIM_NEEDS_model := $(SIM_COLUMN) ctrl flow model
SIM_NEEDS_column := $(SIM_COLUMN) ctrl
SIM_NEEDS_core := $(SIM_COLUMN) ctrl decks-check
SIM_NEEDS_sa := $(SIM_COLUMN)
SIM_NEEDS_dnm := $(SIM_COLUMN) venv
SIM_NEEDS_snm := netlists venv
SIM_NEEDS_wm := netlists
SIM_NEEDS_logic := venv
SIM_NEEDS_reset := venv
SIM_NEEDS_flow := venv
SIM_NEEDS_rules := layout
sim: $(or $(SIM_NEEDS_$(BENCH)),all)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

# The column's schematic with its leaves, for LVS of the drawn column
COLUMN_LEAVES := $(addprefix build/netlist/,bitcell.spice pch.spice wdrv.spice sa.spice srl.spice dout.spice)
build/netlist/col16_full.spice: netlist/col16.spice $(COLUMN_LEAVES)
	cat $^ > $@

# The row periphery's and the line drivers' schematics with their leaves, for LVS of their layouts
ROWDEC_LEAVES := $(addprefix build/netlist/,abuf.spice nand2.spice nand3.spice inv.spice wldrv.spice)
build/netlist/rowdec_full.spice: netlist/rowdec.spice $(ROWDEC_LEAVES)
	cat $^ > $@
build/netlist/drivers_full.spice: netlist/drivers.spice build/netlist/drv.spice
	cat $^ > $@

# The core's schematic with every level under it, for LVS of the drawn core
build/netlist/gombit_core_full.spice: netlist/gombit_core.spice netlist/rowdec.spice netlist/col16.spice \
		$(COLUMN_LEAVES) $(ROWDEC_LEAVES) build/netlist/drv.spice
	cat $^ > $@

# The project's own LU.b and wide-metal measurement on the drawn core
rules: build/layout/gombit_core.gds | venv
	$(PYTHON) -m layout.rules $< --top gombit_core

# Each block's shortest bench at the crossings outside the five corners (outside CI)
crossings: all
	python3 scripts/crossings.py

# The sense clock gate against the kit's Liberty at the slow and fast corners, and the line
# drivers' input capacitance and delay that the sequencer's SDC takes (outside CI; about 10 minutes
# on one core); see doc/cell_timing.md
cell-timing: flow build/layout/col16.gds netlists | venv
	signoff extract signoff/col16.toml col16
	$(PYTHON) scripts/cell_timing.py

# The layout plots of the column, the row periphery and the line drivers
doc/col16_layout.png: build/layout/col16.gds doc/plot_layout.py | venv
	$(PYTHON) doc/plot_layout.py $< $@
doc/rowdec_layout.png: build/layout/rowdec.gds doc/plot_layout.py | venv
	$(PYTHON) doc/plot_layout.py $< $@
doc/drivers_layout.png: build/layout/drivers.gds doc/plot_layout.py | venv
	$(PYTHON) doc/plot_layout.py $< $@

# The core's layout plot, its blocks named, with a scale bar
doc/core_layout.png: build/layout/gombit_core.gds doc/plot_core.py | venv
	$(PYTHON) doc/plot_core.py $< $@

# The README's area table, measured from the drawn core's GDS
area: build/layout/gombit_core.gds | venv
	$(PYTHON) scripts/area.py $< --readme README.md
	$(PYTHON) scripts/area.py $< --readme doc/datasheet.md

# The README's tables, from the logs of a signoff run of both configurations
SIGNOFF_RUNS ?= build/signoff
MODEL_FIGURES := t_read_ns t_read_tran_ns access_err_pct t_pw_q_ns t_pw_q_tran_ns pw_q_err_pct t_pw_q_1ph_ns t_pw_q_1ph_tran_ns pw_q_1ph_err_pct split_1ph_mv split_1ph_tran_mv split_1ph_itc_mv split_1ph_err_pct t_wl_rise_ns t_sae_ns offset_mv i_cell_ua c_bl_ff split0_mv split1_mv sa_delay0_ns t_q_rise_ns t_q_fall_ns crit0_ua crit1_ua crit2_ua
readme:
	python3 scripts/results_table.py signoff/gombit.toml $(SIGNOFF_RUNS)/gombit/spec/values.csv --readme README.md
	python3 scripts/results_table.py signoff/col16.toml $(SIGNOFF_RUNS)/col16/spec/values.csv --readme README.md
	python3 scripts/results_table.py signoff/core.toml $(SIGNOFF_RUNS)/core/spec/values.csv --readme README.md
	python3 scripts/bench_figures.py $(SIGNOFF_RUNS)/gombit/spec energy e_access_pj e_seq_pj e_clock_tree_pj e_clock_pins_pj e_clock_wire_pj e_array_pj --readme README.md
	python3 scripts/bench_figures.py $(SIGNOFF_RUNS)/gombit/spec standby i_standby_ua --readme README.md
	python3 scripts/bench_figures.py $(SIGNOFF_RUNS)/gombit/spec access t_clk_wlen_ns t_clk_wl_ns t_clk_sae_ns t_clk_wl_fall_ns split_wlw2_mv split_wlw1_mv --readme README.md
	python3 scripts/bench_figures.py $(SIGNOFF_RUNS)/gombit/spec func t_clk_wlen_ns --readme README.md
	python3 scripts/bench_figures.py $(SIGNOFF_RUNS)/gombit/spec model $(MODEL_FIGURES) --readme README.md
	python3 scripts/bench_figures.py $(SIGNOFF_RUNS)/gombit/spec func func_inverse access droop energy standby clockstop model --seconds --readme README.md
	python3 scripts/results_table.py signoff/gombit.toml $(SIGNOFF_RUNS)/gombit/spec/values.csv --readme doc/datasheet.md
	python3 scripts/results_table.py signoff/col16.toml $(SIGNOFF_RUNS)/col16/spec/values.csv --readme doc/datasheet.md
	python3 scripts/results_table.py signoff/core.toml $(SIGNOFF_RUNS)/core/spec/values.csv --readme doc/datasheet.md
	python3 scripts/bench_figures.py $(SIGNOFF_RUNS)/gombit/spec access t_clk_wlen_ns t_clk_wl_ns t_clk_sae_ns t_clk_wl_fall_ns split_wlw2_mv split_wlw1_mv --readme doc/datasheet.md
	python3 scripts/bench_figures.py $(SIGNOFF_RUNS)/gombit/spec model $(MODEL_FIGURES) --readme doc/datasheet.md
	python3 scripts/bench_figures.py $(SIGNOFF_RUNS)/gombit/spec energy e_access_pj e_seq_pj e_clock_tree_pj e_clock_pins_pj e_clock_wire_pj e_array_pj --readme doc/datasheet.md
	python3 scripts/bench_figures.py $(SIGNOFF_RUNS)/gombit/spec standby i_standby_ua --readme doc/datasheet.md
