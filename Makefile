# vensettle: build every view from source, simulate the stage, sign it off.
#   make        netlists of the leaf cells (xschem -> build/xschem/CELL.spice) and the core's layout
#   make layout the drawn core cells (layout/core.tcl, Magic -> build/layout/CELL.gds)
#   make core-png  the README's picture of the drawn core, doc/core.png
#   make datasheet doc/datasheet.md, its plots and the README's results table, from the sign-off runs
#   make run    the whole stage at typical, fast mode: prints its figures
#   make test   signoff run on each configuration in signoff/, then signoff/pending
#   make sweep  the sweeps outside CI (sweep/vensettle_sweep.toml), recorded in doc/sweeps.md
#   make model-check  the model's rows against deliberately wrong models (tests/cases), outside CI
SHELL := /bin/bash
CELLS := sampler ota cmfb bias
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := build/layout/cmfb.gds build/layout/bias.gds build/layout/ota.gds
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout core-png datasheet run test sweep model-check tools clean
all: netlists layout

tools:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set (the sky130A kit's parent folder)"; exit 1; }
	@test -f "$(XSCHEMRC)" || { echo "make: no xschemrc at $(XSCHEMRC)"; exit 1; }
	@test -f "$(MAGICRC)" || { echo "make: no magicrc at $(MAGICRC)"; exit 1; }
	@for t in xschem ngspice magic signoff; do command -v $$t >/dev/null || { echo "make: $$t is not on PATH"; exit 1; }; done

netlists: $(NETLISTS)

# xschem wants ~/.xschem to exist; undo_type memory lets several run at once.
build/xschem/%.spice: xschem/%.sch | tools
	@mkdir -p build/xschem "$$HOME/.xschem"
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "make: $@ has no .subckt $*"; rm -f $@; exit 1; }

layout: $(LAYOUTS)

# One headless Magic run draws every cell of layout/core.tcl; a cell whose GDS is missing fails.
$(LAYOUTS) &: layout/core.tcl | tools
	@mkdir -p build/layout; rm -f $(LAYOUTS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout/core.log 2>&1 \
	  || { cat build/layout/core.log; exit 1; }
	@grep '^core.tcl:' build/layout/core.log || true
	@for f in $(LAYOUTS); do test -s $$f || { echo "make: no $$f (see build/layout/core.log)"; exit 1; }; done

# The README's picture of the drawn core (committed, with its generator layout/core_png.py; KLayout's
# Python module is in $(PYTHON_EXE) on this machine).
PYTHON_EXE ?= python3
core-png: layout
	$(PYTHON_EXE) layout/core_png.py doc/core.png build/layout/ota.gds build/layout/cmfb.gds build/layout/bias.gds

# The datasheet (doc/datasheet.md, doc/ds_*.png) and the README's results table, written by
# doc/datasheet.py from finished whole runs of signoff/vensettle.toml and signoff/core.toml under
# SIGNOFF_RUNS, the model bench's folders among them (spec/model/CORNER/), and doc/core.png (it
# simulates nothing; it fails, naming each figure, where a run lacks one). DATASHEET_ARGS may add
# --vensettle-run DIR, --core-run DIR, --model DIR (model folders DIR/CORNER/ in place of the whole
# run's) or --sweep DIR... (make sweep's run folders). It imports numpy and matplotlib (with Pillow, matplotlib's own dependency);
# CI does not run make datasheet, so .ci/run does not install them.
SIGNOFF_RUNS ?= build/signoff
DATASHEET_ARGS ?=
datasheet:
	python3 doc/datasheet.py --signoff $(SIGNOFF_RUNS) $(DATASHEET_ARGS)

run: netlists
	signoff sim signoff/vensettle.toml step_fast --corner tt

# signoff's last line is its verdict: only SIGNOFF PASS is signed off. The verdicts are printed
# again after the pending list, so that the run ends with them.
test: netlists layout
	@mkdir -p build; rc=0; : > build/verdicts.txt; \
	for c in $(CONFIGS); do \
	  signoff run $$c 2>&1 | tee build/signoff-run.log; st=$${PIPESTATUS[0]}; \
	  v=$$(tail -n 1 build/signoff-run.log); echo "$$c: $$v" >> build/verdicts.txt; \
	  case "$$v" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) rc=1;; esac; [ $$st -eq 0 ] || rc=1; \
	done; \
	echo "== signoff/pending: every row, cell and fault not met or not built yet"; cat signoff/pending; \
	echo "== verdicts"; cat build/verdicts.txt; exit $$rc

# The sweeps that run outside CI (issue 7): skew corners, ff at 125 C, iref +-10%, 200 mismatch
# samples at ss_cold and ss_hot, the offset samples at tt. Not part of make test; CI never runs it.
# sweep/sweep.py runs each as one signoff sim command (build/sweep/NAME) and generates
# doc/sweeps.md from their results, failures too; it exits non-zero when a command failed or
# missed a row (signoff sim exits 1 on a missed row).
# About two hours at SWEEP_J=2 (signoff's -j) on a shared machine.
sweep: netlists layout
	python3 sweep/sweep.py run; rc=$$?; python3 sweep/sweep.py doc; exit $$rc

# Do the model's rows catch a wrong model? tests/model_check.py runs the model bench at tt on a copy
# of the project for the healthy model and for each deliberate test bug in tests/cases/model_*.patch
# (a null model, a tail 2.7 times too small, the time constant 2% short and 2% long), and prints
# each case's figures and whether the rows caught it (build/model-check/summary.md). A case that
# does not do what it states is listed as a miss. Not part of make test; about 25 minutes.
model-check: netlists layout
	python3 tests/model_check.py

clean:
	rm -rf build
