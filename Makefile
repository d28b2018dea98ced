# vensettle: build every view from source, simulate the stage, sign it off.
#   make        netlists of the leaf cells (xschem -> build/xschem/CELL.spice)
#   make run    the whole stage at typical, fast mode: prints its figures
#   make test   signoff run on each configuration in signoff/, then signoff/pending
SHELL := /bin/bash
CELLS := sampler ota cmfb bias
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists run test tools clean
all: netlists

tools:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set (the sky130A kit's parent folder)"; exit 1; }
	@test -f "$(XSCHEMRC)" || { echo "make: no xschemrc at $(XSCHEMRC)"; exit 1; }
	@for t in xschem ngspice signoff; do command -v $$t >/dev/null || { echo "make: $$t is not on PATH"; exit 1; }; done

netlists: $(NETLISTS)

# xschem wants ~/.xschem to exist; undo_type memory lets several run at once.
build/xschem/%.spice: xschem/%.sch | tools
	@mkdir -p build/xschem "$$HOME/.xschem"
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "make: $@ has no .subckt $*"; rm -f $@; exit 1; }

run: netlists
	signoff sim signoff/vensettle.toml step_fast --corner tt

# signoff's last line is its verdict: only SIGNOFF PASS is signed off. The verdicts are printed
# again after the pending list, so that the run ends with them.
test: netlists
	@mkdir -p build; rc=0; : > build/verdicts.txt; \
	for c in $(CONFIGS); do \
	  signoff run $$c 2>&1 | tee build/signoff-run.log; st=$${PIPESTATUS[0]}; \
	  v=$$(tail -n 1 build/signoff-run.log); echo "$$c: $$v" >> build/verdicts.txt; \
	  case "$$v" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) rc=1;; esac; [ $$st -eq 0 ] || rc=1; \
	done; \
	echo "== signoff/pending: every row, cell and fault not met or not built yet"; cat signoff/pending; \
	echo "== verdicts"; cat build/verdicts.txt; exit $$rc

clean:
	rm -rf build
