# ---------------------------------------------------------------------------
# Makefile   Build, sign-off and test targets of hoatzin-sizer
# ---------------------------------------------------------------------------

PYTHON_BASE ?= $(or $(PYTHON_EXE),python3)
VENV        := .venv
PYTHON      := $(VENV)/bin/python
SIZING      := sizing/tsense_core.toml
NETLIST     := build/netlist/tsense_core.spice
GDS         := build/gds/tsense_core.gds
PACKAGES    := klayout pytest

export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all venv netlist layout signoff crossings test clean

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
# Views
# ---------------------------------------------------------------------------

netlist: $(NETLIST)

$(NETLIST): $(SIZING) hoatzin/netlist/tsense_core.py | venv
	$(PYTHON) -m hoatzin.netlist.tsense_core $(SIZING) $@

layout: $(GDS)

$(GDS): $(SIZING) $(wildcard hoatzin/layout/*.py) hoatzin/netlist/tsense_core.py | venv
	$(PYTHON) -m hoatzin.layout.tsense_core $(SIZING) $@

# ---------------------------------------------------------------------------
# Sign-off and tests
# ---------------------------------------------------------------------------

signoff: $(NETLIST) $(GDS)
	signoff run signoff/tsense.toml

crossings: $(NETLIST) $(GDS)
	for bench in psrr loop startup startup_slow; do signoff sim signoff/crossings.toml $$bench || exit 1; done

test: venv
	$(PYTHON) -m pytest -q -rxX tests

clean:
	rm -rf build
