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

# the datasheet's plots (docs/plots) from the same finished run: make plots RUN=build/signoff/zebra NAME="..." (or the run's run.txt)
.PHONY: plots
plots: venv
	$(VENV_PYTHON) benches/plots.py $(RUN) $(if $(strip $(NAME)),--name "$(NAME)")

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

# the held-band ripple run the other way round, outside CI: the band found at 125 C and held at -40 C, which
# puts the loop near the bottom of the control window (the sign-off runs the band found at -40 C at 125 C)
RIPPLE_HELD_COLD := $(foreach corner,ss tt ff,ripple-held-cold-$(corner))
.PHONY: ripple-held-cold $(RIPPLE_HELD_COLD)
ripple-held-cold: $(RIPPLE_HELD_COLD)

$(RIPPLE_HELD_COLD): ripple-held-cold-%: netlists venv
	@mkdir -p build/ripple_held_cold
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/zebra.toml ripple_held --corner $* --at temp=-40 \
	  --out build/ripple_held_cold/$* -j 1 >build/ripple_held_cold/$*.log 2>&1 || { tail -5 build/ripple_held_cold/$*.log; exit 1; }
	@grep -h -E '^(lock_band|vtune_lock_v|jitter_pp_ps|jitter_pp_quiet_ps|settle_first_cycle|vring_rejection_db) = ' \
	  build/ripple_held_cold/$*/spec/ripple_held/*/command.log | sed 's/^/$*: /'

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

# the reference spur bench (row ref_spur, a sign-off bench) at ss, tt and ff outside signoff, while designing
.PHONY: spur
spur: netlists venv
	$(call at_corners,spur,ref_spur_dbc|ref_spur_is_bound|static_offset_ps|phase_drift_ps|spur_bench_cpu_s)

# the phase spacing bench (row phase_spacing, also a bench of the sign-off) at ss, tt and ff with its log kept:
# the ring and its sixteen buffers at the lock point, nominal and 20 fixed seeds of 10 mV threshold offsets,
# each seed above 4 GHz or within 5 % of the limit retuned to 4 GHz, two runs at once
.PHONY: spacing
spacing: netlists venv
	$(call at_corners,spacing,err_rms_ps|err_rms_3sigma_ps|err_rms_3sigma_chi2_ps|err_rms_3sigma_cov_ps|spacing_sigma_ps|err_rms_worst_seed|err_rms_mean_ps|err_rms_spread_ps|err_rms_nominal_ps|err_rms_at_lock_vtune_ps|retuned_seeds|spacing_cpu_s)

# the whole sign-off at the default wire load (0.15 fF a net) and at twice it (0.3 fF on every local net:
# -D wires=2x), then docs/margins.md from the two runs' reports, outside CI; or from finished runs:
# make margins RUN1=build/signoff/zebra RUN2=build/signoff/zebra-2x (each with run.txt: 'commit SHA').
# Each run is as long as CI's (c1e7baf: 70 minutes of wall time, 365 ngspice CPU-minutes on 8 cores).
RUN1 ?=
RUN2 ?=

# a whole sign-off into FOLDER, its log beside it, stamped with the commit and start (run.txt): $(call stamped_signoff,FOLDER,OPTIONS)
define stamped_signoff
	@mkdir -p $(dir $(1))
	@commit="$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- || echo ', with uncommitted changes')"; \
	started="$$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	echo "signoff run signoff/zebra.toml $(2) --out $(1) (log in $(1).log)"; \
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run signoff/zebra.toml $(2) --out $(1) >$(1).log 2>&1; \
	status=$$?; tail -1 $(1).log; \
	test -s $(1)/report.json || { echo "$(1) has no report.json"; exit 1; }; \
	printf 'commit %s\nstarted %s\ncommand signoff run signoff/zebra.toml %s --out %s\nexit %s\n' \
	  "$$commit" "$$started" "$(2)" "$(1)" "$$status" >$(1)/run.txt
endef

.PHONY: margins
margins: netlists venv
ifeq ($(strip $(RUN1)),)
	$(call stamped_signoff,build/signoff/zebra,)
endif
ifeq ($(strip $(RUN2)),)
	$(call stamped_signoff,build/signoff/zebra-2x,-D wires=2x)
endif
	$(VENV_PYTHON) zebra/margins.py $(or $(strip $(RUN1)),build/signoff/zebra) $(or $(strip $(RUN2)),build/signoff/zebra-2x) docs/margins.md

# the Floquet jitter budget at tt and ff, outside CI (the sign-off runs it at ss alone, where the jitter
# rows are judged): the block figures and the budget (benches/loop.py budget), one folder and log a corner;
# the datasheet cites the figures this target records in build/jitter/CORNER.log
.PHONY: jitter
jitter: netlists venv
	@mkdir -p build/jitter
	for corner in tt ff; do \
	  SIGNOFF_CORNER=$$corner SIGNOFF_DIR=$(CURDIR)/build/jitter/$$corner PATH="$(CURDIR)/$(VENV)/bin:$$PATH" \
	    python benches/loop.py budget >build/jitter/$$corner.log 2>&1 || { tail -5 build/jitter/$$corner.log; exit 1; }; \
	  grep -E '^(jitter_rms_ps|bandwidth_mhz|phase_margin_deg) = ' build/jitter/$$corner.log; \
	done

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

# the logic through the stock OpenROAD flow of the asap7 platform (flow/run.sh, outputs in build/flow/), then
# its figures (benches/flow.py, the sign-off's bench flow); flow-plot redraws docs/plots/flow_routed.png from it
.PHONY: flow flow-plot
flow: venv
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" python benches/flow.py

flow-plot:
	$(VENV_PYTHON) flow/plot_routed.py
