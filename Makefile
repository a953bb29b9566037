PYTHON ?= python3
SCHEMATICS := $(filter-out xschem/sym/%,$(wildcard xschem/*.sch))
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists test signoff clean

all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/sym/*.sym) xschem/xschemrc zebra/wireload.py
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/xschem $< </dev/null >build/xschem/$*.log 2>&1 || (cat build/xschem/$*.log; exit 1)
	@test -s $@ || (echo "xschem wrote no netlist for $<"; exit 1)
	$(PYTHON) zebra/wireload.py $< $@

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/zebra.toml

clean:
	rm -rf build

.PHONY: band-tables logic-bench logic-synth

band-tables: netlists
	$(PYTHON) benches/band_tables.py

logic-bench:
	$(PYTHON) benches/logic.py

logic-synth:
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p 'read_slang rtl/*.sv; synth -top zebra_logic; stat' >/dev/null
	@grep -m1 -E '^ +[0-9]+ +cells$$' build/logic/synth.log
