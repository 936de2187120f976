PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
COSIM := build/rtl/pipit_ctrl_cosim.so
SAVES := build/saves/pipit.spice
GDS := build/gds/vga_core.gds build/gds/vco_core.gds build/gds/dac.gds

.PHONY: all netlist rtl layout layout-image typ test signoff crossings clean
.DELETE_ON_ERROR:

all: netlist rtl layout $(SAVES)

netlist: $(NETLISTS)

rtl: $(COSIM)

layout: $(GDS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
# it runs in xschem/ so that the project's own symbols are found
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd $(<D) && PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $(<F)
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# the DAC logic netlist carries its bit driver's subcircuit
build/xschem/dac_logic.spice: xschem/dac_driver.sch xschem/dac_driver.sym

$(COSIM): rtl/pipit_ctrl_cosim.v rtl/pipit_ctrl.sv rtl/pipit_table.svh
	@mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen -- -sv -Wall -I$(abspath rtl) $(abspath rtl/pipit_ctrl_cosim.v)
	@test -f $@

# each script gets its own TMPDIR, because the kit's PCell library writes and deletes one fixed
# file name there at import and parallel builds remove each other's
build/gds/%.gds: layout/%.py layout/drawing.py
	@mkdir -p $(@D) build/tmp/$*
	TMPDIR=$(abspath build/tmp/$*) $(KLAYOUT_PYTHON) $< $@

# committed pictures of the drawn cells, remade from their GDS
layout-image: doc/vga_core_layout.png doc/vco_core_layout.png doc/dac_layout.png

doc/%_layout.png: build/gds/%.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py $< $@

# datasheet plots from a sign-off run's folder (PLOT_LABEL names the run), the phase-noise curves from PN_RUN if given, and the
# ISF curve of a make isf run from ISF_RUN if given
.PHONY: plots
PLOT_RUN ?= build/signoff/pipit
plots:
	$(PYTHON) -m pipit.plots $(PLOT_RUN) --out doc $(if $(PLOT_LABEL),--label "$(PLOT_LABEL)") $(if $(PN_RUN),--phase-noise $(PN_RUN)) $(if $(ISF_RUN),--isf $(ISF_RUN))

# the figure tables of the datasheet and README from the sign-off runs under SIGNOFF_RUNS, named by PLOT_LABEL
.PHONY: datasheet
SIGNOFF_RUNS ?= build/signoff
datasheet:
	$(PYTHON) -m pipit.datasheet $(SIGNOFF_RUNS) --label "$(or $(PLOT_LABEL),signoff run in $(SIGNOFF_RUNS))"

# outside CI: phase noise at 1 MHz from the impulse sensitivity function at tt, into build/isf, on the
# schematics or on the cells of a sign-off run (ISF_CELLS, such as a phase_noise run's cells.spice)
.PHONY: isf
isf: all
	$(PYTHON) -m pipit.isf --out build/isf $(if $(ISF_CELLS),--cells $(ISF_CELLS))

# the code table from the model's typical parameters, into rtl/ and the vm bench's code sources
.PHONY: table
table:
	signoff sim signoff/pipit.toml model --corner tt --out build/signoff/table
	$(PYTHON) -m pipit.table build/signoff/table/spec/model/tt/model_parameters.json

# the transient benches keep only the nodes that their figures need
build/saves/pipit.spice: benches/pipit_bench.inc $(NETLISTS) $(wildcard spice/*.spice) pipit/netlist.py
	$(PYTHON) -m pipit.netlist $< $@

typ: all
	signoff sim signoff/pipit.toml top --corner tt --out build/signoff/typ
	@cat build/signoff/typ/spec/top/tt/command.log

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/pipit.toml
	signoff run signoff/vga_core.toml
	signoff run signoff/vco_core.toml
	signoff run signoff/dac.toml
	signoff run signoff/vco_crossings.toml

# outside CI: the crossings of the ranges that the locked corners leave out, top at every one
CROSSINGS := cold_high,hot_low,fast_passives,slow_passives
crossings: all
	status=0; \
	signoff sim benches/crossings.toml vco vco_start vm pd --corner $(CROSSINGS) --samples 0 --out build/signoff/crossings || status=1; \
	signoff sim benches/crossings.toml top --corner $(CROSSINGS) --samples 0 --out build/signoff/crossings_top || status=1; \
	$(PYTHON) -m pipit.crossings "signoff sim benches/crossings.toml vco vco_start vm pd, every crossing" build/signoff/crossings \
	  "signoff sim benches/crossings.toml top, every crossing" build/signoff/crossings_top > build/crossings.md || exit 1; \
	mv build/crossings.md doc/crossings.md; \
	exit $$status

clean:
	rm -rf build

# the logic bench, reset test and OpenROAD flow of pipit_ctrl, into build/logic and build/flow
.PHONY: logic flow
logic:
	$(PYTHON) -m pipit.logic

flow:
	$(PYTHON) -m pipit.flow
