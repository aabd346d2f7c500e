# Gombit build

PYTHON ?= python3
CONFIG := signoff/gombit.toml
BENCH ?= func
CORNER ?= tt

.PHONY: all decks test signoff sim clean

all: netlists ctrl decks

include mk/cells.mk
include mk/ctrl.mk

# Type out the macro-level decks
DECKS := $(addprefix build/benches/,func.sp access.sp droop.sp energy.sp standby.sp)
decks: $(DECKS)
$(DECKS) &: benches/make_decks.py
	$(PYTHON) benches/make_decks.py build/benches

# Unit tests of the measurement code
test:
	$(PYTHON) -m pytest -q tests

# Every row at every corner
signoff: all
	signoff run $(CONFIG)

# One bench at one corner while designing
sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
