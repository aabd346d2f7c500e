# Cell sizing sweep (outside CI)

# Included by the top Makefile, run from the project root. Sweeps pull-down, access and pull-up widths
# through the cell benches (read SNM and critical pulse at fs_hot, write margin and read current at
# sf_cold) and writes the table doc/sizing.md. About 15 minutes on two cores.

SIZING_JOBS ?= 2
SIZING_SAMPLES ?= 30
SIZING_COLUMN := build/extracted/col16.spice

.PHONY: sizing
sizing: netlists | venv
	@test -f $(SIZING_COLUMN) || { echo "sizing: no $(SIZING_COLUMN); extract the drawn column first (signoff extract signoff/col16.toml col16)" >&2; exit 1; }
	@rm -rf build/sizing/run
	$(PYTHON) scripts/sizing_sweep.py --jobs $(SIZING_JOBS) --samples $(SIZING_SAMPLES) --out build/sizing/run --doc doc/sizing.md
