# Molvex build and checks

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BLOCKS := ota1 ota2 comparator dac input_switch
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)
PYTHON ?= python3
JOBS ?= 8

.PHONY: all netlists convert allocation coefficients test pytest signoff clean layout layout-png

all: convert

netlists: $(NETLISTS)

# xschem exits without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# convert +/-0.2 V at typical and print the ones density
convert: netlists
	signoff sim signoff/molvex.toml dc --corner tt --at vin=-0.2,0.2 -j 2 --out build/convert | tee build/convert.log
	@grep -q "density=" build/convert.log || { echo "no ones density in the run"; exit 1; }

# print the resistor and capacitor allocation
allocation:
	$(PYTHON) model/allocate.py model/allocation.toml

# rerun the loop coefficient search (about 25 s)
coefficients:
	$(PYTHON) model/loop.py

# draw the integrator1 core with Magic, headless, into build/layout
layout:
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/integrator1.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@grep -i "error" build/layout/magic.log | grep -v "^Error while reading\|DRC" | head -5; true
	@test -s build/layout/integrator1.gds || { tail -20 build/layout/magic.log; echo "no GDS written"; exit 1; }

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/molvex.toml -j $(JOBS)

test: netlists pytest signoff

clean:
	rm -rf build
