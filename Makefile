PYTHON ?= python3
VENV := build/venv
VENV_PYTHON := $(VENV)/bin/python
SCHEMATICS := $(filter-out xschem/sym/%,$(wildcard xschem/*.sch))
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists venv test signoff clean results

all: netlists

# the project's own python with the pinned packages
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV) || (echo "python3 cannot make a venv: install python3-venv"; exit 1)
	$(VENV_PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/sym/*.sym) xschem/xschemrc zebra/wireload.py
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/xschem $< </dev/null >build/xschem/$*.log 2>&1 || (cat build/xschem/$*.log; exit 1)
	@test -s $@ || (echo "xschem wrote no netlist for $<"; exit 1)
	$(PYTHON) zebra/wireload.py $< $@

test: netlists venv
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" python -m pytest -q tests

signoff: netlists venv
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run signoff/zebra.toml

clean:
	rm -rf build

# README and datasheet tables from one finished run: make results RUN=build/signoff/zebra NAME="..."
results:
	$(PYTHON) zebra/results.py $(RUN) "$(NAME)"

.PHONY: band-tables logic-bench logic-synth

# band tables for the logic bench, generated into tests/cases/
band-tables: netlists venv
	$(VENV_PYTHON) benches/band_tables.py

logic-bench: venv
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" python benches/logic.py

logic-synth:
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p 'read_slang rtl/*.sv; synth -top zebra_logic; stat' >/dev/null
	@grep -m1 -E '^ +[0-9]+ +cells$$' build/logic/synth.log

# each block's shortest bench at the crossings of the specification's ranges, outside CI: the crossings section of docs/datasheet.md
.PHONY: crossings
crossings: netlists venv
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" python benches/crossings.py

# a bench at ss, tt and ff outside signoff, its log in build/NAME/CORNER.log and its main figures printed:
# $(call at_corners,NAME,FIGURE|FIGURE...)
define at_corners
	@mkdir -p build/$(1)
	for corner in ss tt ff; do \
	  SIGNOFF_CORNER=$$corner SIGNOFF_DIR=$(CURDIR)/build/$(1)/$$corner PATH="$(CURDIR)/$(VENV)/bin:$$PATH" \
	    python benches/$(1).py >build/$(1)/$$corner.log 2>&1 || { tail -5 build/$(1)/$$corner.log; exit 1; }; \
	  grep -E '^($(2)) = ' build/$(1)/$$corner.log; \
	done
endef

# the ripple bench (row supply_jitter) at ss, tt and ff at each corner's own temperature, as the sign-off runs
# it: one run a corner of the whole transistor loop, settled by the bench's rule, then three ripple periods
.PHONY: ripple
ripple: netlists venv
	$(call at_corners,ripple,jitter_pp_ps|jitter_pp_quiet_ps|settle_first_cycle|vring_rejection_db|ripple_cpu_s)

# the reference spur bench (row ref_spur), outside CI for its time
.PHONY: spur
spur: netlists venv
	$(call at_corners,spur,ref_spur_dbc|static_offset_ps|phase_drift_ps|spur_cpu_s)

# the phase spacing bench (row phase_spacing), outside CI: the ring and its sixteen buffers at the lock
# point, nominal and 20 fixed seeds of 10 mV threshold offsets, six runs at once
.PHONY: spacing
spacing: netlists venv
	$(call at_corners,spacing,err_rms_ps|err_rms_worst_seed|err_rms_mean_ps|err_rms_spread_ps|err_rms_nominal_ps|err_rms_at_lock_vtune_ps|spacing_cpu_s)

# the ripple bench at both temperature ends of each corner, outside CI for its CPU (six runs of about 20 CPU
# minutes; make -j2 ripple-ends runs two at once): each run's report in build/ripple_ends/CORNER_TEMP
RIPPLE_ENDS := $(foreach corner,ss tt ff,$(foreach temp,-40 125,ripple-end-$(corner)_$(temp)))
.PHONY: ripple-ends $(RIPPLE_ENDS)
ripple-ends: $(RIPPLE_ENDS)

$(RIPPLE_ENDS): ripple-end-%: netlists venv
	@mkdir -p build/ripple_ends
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/zebra.toml ripple --corner $(word 1,$(subst _, ,$*)) \
	  --at temp=$(word 2,$(subst _, ,$*)) --out build/ripple_ends/$* -j 1 >build/ripple_ends/$*.log 2>&1 \
	  || { tail -5 build/ripple_ends/$*.log; exit 1; }
	@grep -h -E '^(jitter_pp_ps|jitter_pp_quiet_ps|settle_first_cycle|vring_rejection_db|ripple_cpu_s) = ' \
	  build/ripple_ends/$*/spec/ripple/*/command.log | sed 's/^/$*: /'
