# ------------------------------------------------------------------------------
# Makefile    Zebret build, main job, tests and recorded runs
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/zebret.toml
SEQ_NET := build/spice/sleep_sequencer.spice

# Each macro transient holds about 3 GB, because every kit device instance
# carries its own copy of the model bins, so the job count follows memory too, at 3.5 GB a job.
JOBS ?= $(shell $(PYTHON) -c "import os; gib = os.sysconf('SC_PAGE_SIZE') * os.sysconf('SC_PHYS_PAGES') / 2**30; print(max(1, min(len(os.sched_getaffinity(0)), int(gib // 3.5))))")

export TMPDIR := /tmp

.PHONY: all build retention-typical test unit rtl-test signoff pending \
        operating-points trim-extremes array-check timing clean

# ------------------------------------------------------------------------------
# Main job: retention at the typical corner
# ------------------------------------------------------------------------------

all: retention-typical

retention-typical: build
	$(SIGNOFF) sim $(CONFIG) retention --corner tt --at pattern=0
	$(PYTHON) -m zebret.plot_rails build/signoff/zebret.sim.retention/spec build/retention_rails.png

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

build: $(SEQ_NET)

$(SEQ_NET): rtl/sleep_sequencer.sv scripts/build_sequencer.sh scripts/synth_sequencer.tcl scripts/verilog_to_spice.py
	scripts/build_sequencer.sh $@

# ------------------------------------------------------------------------------
# Tests, as CI runs them
# ------------------------------------------------------------------------------

test: unit rtl-test signoff pending

unit:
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

operating-points: build
	scripts/record_run.sh runs/operating_points.txt \
	  "$(SIGNOFF) sim -j $(RUN_JOBS) $(CONFIG) regulators_op --corner ss,sf --at vdd=1.62 --at trim_sl=0,15 --at trim_vm=0,15"

trim-extremes: build
	scripts/record_run.sh runs/trim_extremes.txt \
	  "$(SIGNOFF) sim -j $(RUN_JOBS) $(CONFIG) line stability --corner sf --at temp=125 --at trim_vm=15" \
	  "$(SIGNOFF) sim -j $(RUN_JOBS) $(CONFIG) line stability --corner ff --at trim_sl=0"

array-check: build
	scripts/record_run.sh runs/array_rw.txt \
	  "$(SIGNOFF) sim -j $(RUN_JOBS) $(CONFIG) array_rw --corner tt,ss"

timing: build
	scripts/record_run.sh runs/run_times.txt \
	  "$(SIGNOFF) sim -j $(RUN_JOBS) $(CONFIG) retention --corner tt --at pattern=0" \
	  "$(SIGNOFF) sim -j $(RUN_JOBS) $(CONFIG) trim --corner ss --samples 2"

clean:
	rm -rf build
