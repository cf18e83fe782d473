# ----------------------------------------------------------------------
# Makefile  Build, simulate and sign off tatune
# ----------------------------------------------------------------------
PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := gm_cell gm_term gm_return gm_test cmfb bias buffer slicer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH    ?= ac
CORNER   ?= tt

.PHONY: all deps netlist main test sim results crossings clean

all: deps netlist main

# ---------------------------------------------------------------- Python
deps:
	@$(PYTHON) -c "import numpy, scipy, spicelib, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet -r requirements.txt

# ---------------------------------------------------------------- schematics
# xschem exits 1 without a netlist when HOME has no .xschem folder, and now
# and then for no reason it reports, so each schematic gets three attempts.
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	@for attempt in 1 2 3; do \
	  xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $< && break; \
	  echo "xschem exited $$? on $<, attempt $$attempt"; \
	done
	@grep -q '^\*\*\.subckt $*\b' $@ || { echo "$@: no subcircuit $* in the netlist"; rm -f $@; exit 1; }

# ---------------------------------------------------------------- main job
# The test-mode rows are pending (signoff/pending), so their miss is printed
# here and does not stop the main job.
main: deps netlist
	signoff sim signoff/tatune.toml ac --corner tt --samples 0
	-signoff sim signoff/tatune.toml testmode --corner tt --samples 0

sim: deps netlist
	signoff sim signoff/tatune.toml $(BENCH) --corner $(CORNER) --samples 0

# ---------------------------------------------------------------- tests and sign-off
test: deps netlist
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "---------------------------------------------------------------- signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# ---------------------------------------------------------------- crossings
# Outside CI: each block's shortest bench once at every crossing corner of
# crossings/tatune.toml (ac filter, loops transconductor and buffer, cmfb,
# startup bias, testmode xtest and slicer). A missed row does not stop the rest.
crossings: deps netlist
	@status=0; for corner in ss_cold_bcs ff_hot_wcs ff_hot_high; do \
	  for bench in ac loops cmfb startup testmode; do \
	    signoff sim crossings/tatune.toml $$bench --corner $$corner --samples 0 \
	      --out build/crossings/$$bench.$$corner || status=1; \
	  done; \
	done; \
	exit $$status

results:
	$(PYTHON) -m tatune.results signoff/tatune.limits.toml signoff/tatune.toml \
	  build/signoff/tatune/spec/values.csv README.md

clean:
	rm -rf build
