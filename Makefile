# mach-skew: netlists, layouts and sign-off of the sampling-clock PLL

CELLS := vco bias cp lpf pfd div16 phasegen
PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PARAMS := design/pll_params.tcl

NETLISTS := $(CELLS:%=build/netlist/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all params netlist layout extract check signoff test lock clean

all: params netlist layout signoff

# sizes from the converter and the tables in data/; the file is left alone when nothing changed
params:
	$(PYTHON) -m mach_skew design design/converter.toml --out $(PARAMS)

netlist: $(NETLISTS)

layout: $(GDS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch xschem/%.sym $(PARAMS)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl "source $(PARAMS); set top_is_subckt 1; set undo_type memory" \
	    -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $*" >&2; exit 1; }

build/gds/%.gds: layout/%.tcl layout/common.tcl $(PARAMS)
	@mkdir -p build/gds build/lef build/log
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/log/magic_$*.log 2>&1 \
	    || { tail -n 20 build/log/magic_$*.log >&2; exit 1; }
	@test -s $@ || { echo "magic wrote no GDS for $*" >&2; exit 1; }

build/gds/div16.gds build/gds/pfd.gds: layout/logic.tcl

# flat extracted netlists for our own tests, with the schematic's net names
extract: netlist layout
	signoff extract signoff/pll.toml $(CELLS)

check: extract
	$(PYTHON) -m pytest -q -n auto --dist loadfile tests

signoff: netlist layout
	signoff run signoff/pll.toml

test: check signoff

# developers only: CI never reads ../shared
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build spec

# device, passive and VCO tables, after the extraction that the last one reads
.PHONY: data
data: extract
	$(PYTHON) -m mach_skew characterise
