# Leaf-cell netlists from xschem

# Included by the top Makefile, run from the project root: cells/NAME.sch
# becomes build/netlist/NAME.spice, a real .subckt NAME with the ports in
# sim_pinnumber order. Each xschem run gets its own HOME (with .xschem) and
# temporary folder: runs started in the same second otherwise draw the same
# /tmp name and crash. xschem exits 0 even when a symbol is missing, so its
# log and netlist are checked before the move.

CELLS_XSCHEM ?= xschem
CELLS_XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS_SCHEMATICS := $(sort $(wildcard cells/*.sch))
CELLS_SYMBOLS := $(sort $(wildcard cells/sym/*.sym))
CELLS_NETLISTS := $(patsubst cells/%.sch,build/netlist/%.spice,$(CELLS_SCHEMATICS))
CELLS_WORK = build/xschem/$*

.PHONY: netlists
netlists: $(CELLS_NETLISTS)

$(CELLS_NETLISTS): build/netlist/%.spice: cells/%.sch $(CELLS_SYMBOLS) mk/cells.mk
	@test -n "$(PDK_ROOT)" || { echo "netlists: PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(CELLS_XSCHEMRC)" || { echo "netlists: no $(CELLS_XSCHEMRC)" >&2; exit 1; }
	@command -v $(CELLS_XSCHEM) >/dev/null || { echo "netlists: no $(CELLS_XSCHEM)" >&2; exit 1; }
	@# start from a clean private home
	@rm -rf $(CELLS_WORK)
	@mkdir -p $(CELLS_WORK)/.xschem build/netlist
	@# netlist the schematic as a subcircuit
	HOME=$(CURDIR)/$(CELLS_WORK) PDK=ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH=$(CURDIR) \
	  $(CELLS_XSCHEM) -n -s -q -x -r --rcfile $(CELLS_XSCHEMRC) \
	  --preinit 'set XSCHEM_TMP_DIR $(CURDIR)/$(CELLS_WORK)' \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/$(CELLS_WORK) -N $*.spice $< \
	  > $(CELLS_WORK)/xschem.log 2>&1 \
	  || { cat $(CELLS_WORK)/xschem.log >&2; echo "netlists: xschem failed on $<" >&2; exit 1; }
	@# reject any reported problem
	@if grep -i -E 'error|warning|fail|fatal|abort|problem|unbound|not found|missing' $(CELLS_WORK)/xschem.log >&2 \
	  || grep 'IS MISSING' $(CELLS_WORK)/$*.spice >&2; then \
	  echo "netlists: xschem reported a problem on $<" >&2; exit 1; fi
	@# require one real subcircuit named after the file
	@test "$$(grep -c -E '^\.subckt $* ' $(CELLS_WORK)/$*.spice)" = 1 \
	  && test "$$(grep -c -E '^\.ends' $(CELLS_WORK)/$*.spice)" = 1 \
	  || { echo "netlists: $(CELLS_WORK)/$*.spice has no single .subckt $* ... .ends" >&2; exit 1; }
	@mv $(CELLS_WORK)/$*.spice $@
