# ---------------------------------------------------------------------------
# Makefile   Build, sign-off and test targets of hoatzin-sizer
# ---------------------------------------------------------------------------

PYTHON_BASE ?= $(or $(PYTHON_EXE),python3)
VENV        := .venv
PYTHON      := $(VENV)/bin/python
SIZING      := sizing/tsense_core.toml
SIZING_TOP  := sizing/tsense.toml
TABLES      := tests/cases/lut
NETLIST     := build/netlist/tsense_core.spice
NETLIST_TOP := build/netlist/tsense.spice
GDS         := build/gds/tsense_core.gds
MODEL_COPY  := build/models/xhigh_po_tc.spice
READOUT     := sizing/readout.toml
PACKAGES    := klayout numpy pytest

export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all venv tables tables-check sizing check-sizing check-slope readout models netlist layout signoff crossings powerup readings offset window budget test clean

all: signoff

# ---------------------------------------------------------------------------
# Environment
# ---------------------------------------------------------------------------

venv: $(VENV)/.installed

$(VENV)/.installed:
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir $(PACKAGES)
	touch $@

# ---------------------------------------------------------------------------
# Tables and sizing
# ---------------------------------------------------------------------------

tables: | venv
	$(PYTHON) -m hoatzin.lut.sweep $(TABLES)

tables-check: | venv
	$(PYTHON) -m hoatzin.lut.sweep build/lut
	$(PYTHON) -m hoatzin.lut.compare build/lut $(TABLES)

sizing: | venv
	$(PYTHON) -m hoatzin.sizing.tsense_core $(TABLES) $(SIZING)
	$(PYTHON) -m hoatzin.sizing.tsense $(SIZING) $(TABLES) $(SIZING_TOP)

check-sizing: | venv
	$(PYTHON) -m hoatzin.sizing.check $(SIZING)

# reads the trim bench of the last sign-off run
check-slope: | venv
	$(PYTHON) -m hoatzin.sizing.slope $(SIZING_TOP) build/signoff/tsense/spec/trim

# fits the readout's correction to the trim bench of the last sign-off run
readout: | venv
	$(PYTHON) -m hoatzin.readout build/signoff/tsense/spec/trim $(READOUT)

# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

models: $(MODEL_COPY)

$(MODEL_COPY): hoatzin/models/xhigh_po.py | venv
	$(PYTHON) -m hoatzin.models.xhigh_po $@

netlist: $(NETLIST) $(NETLIST_TOP)

$(NETLIST): $(SIZING) hoatzin/netlist/tsense_core.py | venv
	$(PYTHON) -m hoatzin.netlist.tsense_core $(SIZING) $@

$(NETLIST_TOP): $(SIZING) $(SIZING_TOP) hoatzin/netlist/tsense.py hoatzin/netlist/tsense_core.py | venv
	$(PYTHON) -m hoatzin.netlist.tsense $(SIZING) $(SIZING_TOP) $@

layout: $(GDS)

$(GDS): $(SIZING) $(wildcard hoatzin/layout/*.py) hoatzin/netlist/tsense_core.py | venv
	$(PYTHON) -m hoatzin.layout.tsense_core $(SIZING) $@

# ---------------------------------------------------------------------------
# Sign-off and tests
# ---------------------------------------------------------------------------

signoff: $(NETLIST) $(NETLIST_TOP) $(GDS)
	signoff run signoff/tsense.toml

powerup: $(NETLIST_TOP)
	signoff sim signoff/powerup.toml powerup --schematic

readings: $(NETLIST_TOP) | venv
	$(PYTHON) benches/readings.py $(NETLIST_TOP) runs/readings.toml

offset: $(NETLIST_TOP) | venv
	$(PYTHON) benches/offset.py $(NETLIST_TOP) runs/offset.toml --jobs 2

# reads the comparator and trim benches of the last sign-off run
window: | venv
	$(PYTHON) -m hoatzin.sizing.window $(SIZING_TOP) build/signoff/tsense/spec/comparator runs/budget.toml \
		--trim build/signoff/tsense/spec/trim

crossings: $(NETLIST) $(GDS)
	for bench in psrr loop startup startup_slow; do signoff sim signoff/crossings.toml $$bench || exit 1; done

budget: | venv
	$(PYTHON) -m hoatzin.budget signoff/tsense.toml runs/budget.toml

test: venv
	$(PYTHON) -m pytest -q -rxX tests

clean:
	rm -rf build
