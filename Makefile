PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
COSIM := build/rtl/pipit_ctrl_cosim.so
SAVES := build/saves/top.spice build/saves/selftest.spice
GDS := build/gds/vga_core.gds

.PHONY: all netlist rtl layout layout-image typ test signoff clean

all: netlist rtl layout $(SAVES)

netlist: $(NETLISTS)

rtl: $(COSIM)

layout: $(GDS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

$(COSIM): rtl/pipit_ctrl_cosim.v rtl/pipit_ctrl.sv
	@mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen -- -sv -Wall -I$(abspath rtl) $(abspath rtl/pipit_ctrl_cosim.v)
	@test -f $@

build/gds/%.gds: layout/%.py
	@mkdir -p $(@D)
	$(KLAYOUT_PYTHON) $< $@

# committed picture of the drawn core, remade from the GDS
layout-image: doc/vga_core_layout.png

doc/vga_core_layout.png: $(GDS) layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py $< $@

# the transient benches keep only the nodes that their figures need
build/saves/%.spice: benches/%.sp $(NETLISTS) $(wildcard spice/*.spice) pipit/netlist.py
	$(PYTHON) -m pipit.netlist $< $@

typ: all
	signoff sim signoff/pipit.toml top --corner tt --out build/signoff/typ
	@cat build/signoff/typ/spec/top/tt/post.log

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/pipit.toml

clean:
	rm -rf build
