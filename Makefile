PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
COSIM := build/rtl/pipit_ctrl_cosim.so
SAVES := build/saves/top.spice build/saves/selftest.spice

.PHONY: all netlist rtl typ test signoff clean
.DELETE_ON_ERROR:

all: netlist rtl $(SAVES)

netlist: $(NETLISTS)

rtl: $(COSIM)

# xschem exits 1 with no netlist when HOME has no .xschem folder
# it runs in xschem/ so that the project's own symbols are found
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd $(<D) && PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $(<F)
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# the DAC netlist carries its bit driver's subcircuit
build/xschem/dac.spice: xschem/dac_driver.sch xschem/dac_driver.sym

$(COSIM): rtl/pipit_ctrl_cosim.v rtl/pipit_ctrl.sv
	@mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen -- -sv -Wall -I$(abspath rtl) $(abspath rtl/pipit_ctrl_cosim.v)
	@test -f $@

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
