# ------------------------------------------------------------------------------
# Makefile    Zebret build, main job, tests and recorded runs
# ------------------------------------------------------------------------------

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG  := signoff/zebret.toml
SEQ_NET := build/spice/sleep_sequencer.spice

# Each macro transient holds up to 4 GB, because every kit device instance
# carries its own copy of the model bins, so the job count follows memory too,
# at 4.2 GiB a job.
JOBS ?= $(shell python3 -c "import os; gib = os.sysconf('SC_PAGE_SIZE') * os.sysconf('SC_PHYS_PAGES') / 2**30; print(max(1, min(len(os.sched_getaffinity(0)), int(gib // 4.2))))")

export TMPDIR := /tmp

.PHONY: all build netlists layouts layout-png retention-typical test unit rtl-test signoff pending \
        operating-points trim-extremes line-codes corner-crossings retention-glitch standby-current bias-noise array-check timing \
        model-trim-sweep model-ripple datasheet clean

# ------------------------------------------------------------------------------
# Main job: retention at the typical corner
# ------------------------------------------------------------------------------

all: retention-typical

# The rails are drawn even when a row of the run is missed, and the job then
# exits with the run's status.
retention-typical: build $(PYTHON)
	@status=0; $(SIGNOFF) sim $(CONFIG) retention --corner tt --at pattern=0 || status=$$?; \
	$(PYTHON) -m zebret.plot_rails build/signoff/zebret.sim.retention/spec build/retention_rails.png || exit 1; \
	exit $$status

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

# Python packages of the project, in its own environment
$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	@touch $@

build: netlists $(SEQ_NET) build/spice/array_written.inc layouts

# Leaf netlists from the xschem schematics
# xschem keeps its settings under HOME/.xschem, so it gets a HOME of its own
# inside build/, which CI's empty HOME lacks. Each netlist is written as a
# subcircuit in the port order of the schematic's own symbol.
XSCHEMRC    := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_HOME := build/xschem/home
CELL_NETS   := $(patsubst xschem/%.sch,build/spice/cells/%.spice,$(wildcard xschem/*.sch))

netlists: $(CELL_NETS)

build/spice/cells/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/spice/cells $(XSCHEM_HOME)/.xschem
	@rm -f $@
	HOME=$(CURDIR)/$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/spice/cells -N $*.spice $< > build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@ports=$$(sed -n 's/^B 5 .*{name=\([^ }]*\).*/\1/p' xschem/$*.sym | tr '\n' ' '); \
	  grep -q "^\.subckt $* $$ports*$$" $@ || { echo "$@ holds no subcircuit $* with the ports of xschem/$*.sym"; rm -f $@; exit 1; }
	@# xschem leaves out an instance whose symbol it cannot find, and says nothing
	@drawn=$$(grep '^C ' $< | grep -cv '^C {\(iopin\|ipin\|opin\|lab_pin\)\.sym}'); \
	  netlisted=$$(grep -c '^[Xx]' $@); \
	  test $$drawn -eq $$netlisted || { echo "$@ holds $$netlisted of the $$drawn instances in $<"; rm -f $@; exit 1; }

build/spice/array_written.inc: scripts/array_state.py
	python3 scripts/array_state.py build/spice

$(SEQ_NET): rtl/sleep_sequencer.sv scripts/build_sequencer.sh scripts/synth_sequencer.tcl scripts/verilog_to_spice.py
	scripts/build_sequencer.sh $@

# Drawn core, one Magic Tcl script a leaf, run from the project's root
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.mag,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layouts: $(LAYOUTS)

build/layout/%.mag: layout/%.tcl $(wildcard layout/include/*.tcl)
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -f $@ || { echo "layout/$*.tcl wrote no $@"; exit 1; }

layout-png: layouts
	for cell in $(patsubst build/layout/%.mag,%,$(LAYOUTS)); do klayout -zz -r scripts/layout_png.py -rd cell=$$cell || exit 1; done

# ------------------------------------------------------------------------------
# Tests, as CI runs them
# ------------------------------------------------------------------------------

test: unit rtl-test signoff pending

unit: $(PYTHON)
	$(PYTHON) -m pytest -q tests

rtl-test:
	tests/sequencer/run.sh
	tests/sequencer/run.sh --mutations

signoff: build
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run -j $(JOBS) $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

# ------------------------------------------------------------------------------
# Recorded runs outside CI
# ------------------------------------------------------------------------------
# Each writes its output under runs/, failures included. Two jobs keep the
# memory of a run beside CI's.
RUN_JOBS ?= 2

# Saturation margins of the loop devices on the extracted regulators, read
# through replica probes because the extraction renumbers the devices
operating-points: build
	scripts/record_run.sh runs/operating_points.txt \
	  "$(SIGNOFF) sim -j $(RUN_JOBS) $(CONFIG) regulators_op --at vdd=1.62 --at trim_sl=0,15 --at trim_vm=0,15"

trim-extremes: build
	scripts/record_run.sh runs/trim_extremes.txt \
	  "$(SIGNOFF) sim -j $(RUN_JOBS) $(CONFIG) line stability --corner sf --at temp=125 --at trim_vm=15" \
	  "$(SIGNOFF) sim -j $(RUN_JOBS) $(CONFIG) line stability --corner ff --at trim_sl=0"

# Line regulation at the trim extremes of both rails, every corner and temperature
line-codes: build
	scripts/record_run.sh runs/line_codes.md \
	  "$(SIGNOFF) sim -j $(RUN_JOBS) $(CONFIG) line --at trim_sl=0,15 --at trim_vm=0,15"

# Each block's shortest bench at the crossings of the specified ranges
CROSSINGS := ss_cold_low,ff_hot_low,sf_cold_low,fs_hot_high,ff_rc_high,ss_rc_low
corner-crossings: build
	scripts/record_run.sh runs/corner_crossings.md \
	  "$(SIGNOFF) sim -j $(RUN_JOBS) signoff/crossings/zebret.toml startup line snm --corner $(CROSSINGS)" \
	  "$(SIGNOFF) sim -j $(RUN_JOBS) signoff/crossings/zebret.toml stability --corner $(CROSSINGS)" \
	  "$(SIGNOFF) sim -j $(RUN_JOBS) signoff/crossings/zebret.toml array_rw --corner $(CROSSINGS)"

# One retention run with a 20 ns low pulse on SLEEP in RETAIN, at tt
retention-glitch: build
	scripts/record_run.sh runs/retention_glitch.md \
	  "$(SIGNOFF) sim signoff/glitch/zebret.toml retention_glitch --corner tt"

# Standby at full rails against retention, clock stopped and running, split by
# block, at tt, between and at ff (rows of signoff/standby/zebret.toml)
standby-current: build
	scripts/record_run.sh runs/standby_current.md \
	  "$(SIGNOFF) sim -j $(RUN_JOBS) signoff/standby/zebret.toml standby"

# Noise of the cell bias in RETAIN, an estimate from .noise (signoff/noise)
bias-noise: build
	scripts/record_run.sh runs/bias_noise.md \
	  "$(SIGNOFF) sim -j $(RUN_JOBS) signoff/noise/zebret.toml noise --corner tt,ss,ff"

array-check: build
	scripts/record_run.sh runs/array_rw.txt \
	  "$(SIGNOFF) sim -j $(RUN_JOBS) $(CONFIG) array_rw --corner tt,ss"

timing: build
	scripts/record_run.sh runs/run_times.txt \
	  "$(SIGNOFF) sim -j $(RUN_JOBS) $(CONFIG) retention --corner tt --at pattern=0" \
	  "$(SIGNOFF) sim -j $(RUN_JOBS) $(CONFIG) trim --corner ss --samples 2"

# Model records, each on parameters from a model bench run at its corner
MODEL_CORNERS := tt ss ff sf fs
MODEL_OUT     := build/model

# Full 16x16 trim-code sweep of the cell bias on the model at each corner
model-trim-sweep: build $(PYTHON)
	scripts/record_run.sh runs/model_trim_sweep.md \
	  "$(SIGNOFF) sim -j $(RUN_JOBS) $(CONFIG) model --corner tt,ss,ff,sf,fs --out $(MODEL_OUT)" \
	  $(foreach corner,$(MODEL_CORNERS),"$(PYTHON) -m zebret.model records sweep --params $(MODEL_OUT)/spec/model/$(corner)/zebret_params.svh --out $(MODEL_OUT)/sweep_$(corner)")

# 1 ms of 100 kHz supply ripple on the model, against the bench's short record
model-ripple: build $(PYTHON)
	scripts/record_run.sh runs/model_ripple.md \
	  "$(SIGNOFF) sim -j $(RUN_JOBS) $(CONFIG) model --corner tt,ss,ff,sf,fs --out $(MODEL_OUT)" \
	  $(foreach corner,$(MODEL_CORNERS),"$(PYTHON) -m zebret.model records ripple --params $(MODEL_OUT)/spec/model/$(corner)/zebret_params.svh --out $(MODEL_OUT)/ripple_$(corner) --length-us 1000 --short-us 60")

# Datasheet curves and table from a sign-off run's folders (default: the last
# make test) and from the committed standby and trim sweep records
CURVE_RUN  ?= build/signoff/zebret/spec
CURVE_NAME ?= the last sign-off run
datasheet: $(PYTHON)
	$(PYTHON) -m zebret.curves supply $(CURVE_RUN)/line doc/curve_bias_supply.png
	$(PYTHON) -m zebret.curves loops $(CURVE_RUN)/stability doc/curve_loop_gain.png
	$(PYTHON) -m zebret.curves butterfly $(CURVE_RUN)/snm doc/curve_butterfly.png
	$(PYTHON) -m zebret.plot_rails $(CURVE_RUN)/retention/tt_pattern_0 doc/curve_rails.png
	$(PYTHON) -m zebret.curves standby runs/standby_current.md doc/curve_sleep_current.png
	$(PYTHON) -m zebret.curves trim runs/model_trim_sweep.md doc/curve_bias_trim.png
	$(PYTHON) -m zebret.characteristics $(CURVE_RUN)/table.md signoff/zebret.toml "$(CURVE_NAME)" doc/characteristics.rst
	for leaf in bias_generator trim_ladder footer_regulator header_regulator; do \
	  $(PYTHON) -m zebret.characteristics $(CURVE_RUN)/../../$$leaf/spec/table.md signoff/$$leaf.toml "$(CURVE_NAME)" \
	    doc/characteristics_$$leaf.rst --source "extracted layout" || exit 1; \
	done

clean:
	rm -rf build
