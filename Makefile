SYSTEM_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
PIP := $(PYTHON) -m pip install --quiet --disable-pip-version-check
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CHANNELS := ring_nmos ring_pmos
MONITOR := ring_monitor
CELLS := $(CHANNELS) $(MONITOR)
TEST_TOOLS := ngspice xschem klayout
SIGNOFF_TOOLS := $(TEST_TOOLS) magic netgen signoff patch

.PHONY: all netlist layout guard-rings picture schematics signoff size test clean setup-test setup-signoff

all: netlist layout

# SET-UP
# Each step installs only what is missing, so a prepared machine installs nothing.
# The tools and the PDK can't be installed here, so a missing one stops the run.
# A distribution's python3 refuses pip installs (PEP 668), so the project's packages go into its own venv under
# build/. The venv sees the system's site packages, so a klayout module that is already there is used.
$(VENV)/bin/python:
	@$(SYSTEM_PYTHON) -c "import venv, ensurepip" 2>/dev/null || { apt-get update -qq && apt-get install -y -qq python3-venv; }
	$(SYSTEM_PYTHON) -m venv --system-site-packages $(VENV)

setup-test: $(VENV)/bin/python
	@$(PYTHON) -c "import klayout.db" 2>/dev/null || $(PIP) "klayout>=0.30"
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PIP) pytest
	@for tool in $(TEST_TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "missing PDK: $(PDK_ROOT)/ihp-sg13g2" >&2; exit 1; }
	@mkdir -p "$(HOME)/.xschem"

setup-signoff: setup-test
	@command -v patch >/dev/null || { apt-get update -qq && apt-get install -y -qq patch; }
	@for tool in $(SIGNOFF_TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done

# SCHEMATICS
schematics: setup-test
	for cell in $(CELLS); do $(PYTHON) xschem/gen_schematic.py $$cell xschem/$$cell.sch; done

# NETLISTS
netlist: $(CELLS:%=build/xschem/%.spice)

# xschem writes the channels' subcircuits into the monitor's netlist from their own schematics.
build/xschem/$(MONITOR).spice: $(CHANNELS:%=xschem/%.sch) $(CHANNELS:%=xschem/%.sym)

build/xschem/%.spice: xschem/%.sch xschem/%.sym | setup-test
	mkdir -p build/xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o ../build/xschem -N $*.spice $*.sch
	grep -q '^\.subckt $* ' $@

# LAYOUT
layout: setup-test
	$(PYTHON) -m ring_monitor.layout build/gds
	$(PYTHON) -m ring_monitor.monitor_layout build/gds

# GUARD RINGS
# RC extraction can't see a missing guard ring, so each channel's GDS and the monitor's are checked for a closed p+ ring
# around every ring oscillator.
guard-rings: layout
	for cell in $(CELLS); do $(PYTHON) -m ring_monitor.ring_count build/gds/$$cell.gds $$cell || exit 1; done

# PICTURE
# The committed picture of the monitor's layout in the design note, drawn from the generated GDS.
picture: layout
	$(PYTHON) -m ring_monitor.picture build/gds/$(MONITOR).gds doc/$(MONITOR)_layout.png

# SIZING
# Give SIZING="TAG --force" or other options of the search on the command line.
size: setup-test
	$(PYTHON) -m ring_monitor.candidates --jobs 3 $(SIZING)

# SIGN-OFF
# The post scripts run as python3 -m ..., so the venv comes first on PATH.
signoff: setup-signoff netlist layout guard-rings
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run signoff/ring_monitor.toml

test: setup-test
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
