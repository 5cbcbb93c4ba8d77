PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CHANNELS := ring_nmos

export PDK := ihp-sg13g2

.PHONY: all netlist layout schematics signoff test clean

all: netlist layout

# SCHEMATICS
schematics:
	for channel in $(CHANNELS); do $(PYTHON) xschem/gen_schematic.py $$channel xschem/$$channel.sch; done

# NETLISTS
netlist: $(CHANNELS:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o ../build/xschem -N $*.spice $*.sch
	grep -q '^\.subckt $* ' $@

# LAYOUT
layout:
	$(PYTHON) -m ring_monitor.layout build/gds

# SIGN-OFF
signoff: netlist layout
	signoff run signoff/ring_monitor.toml

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
