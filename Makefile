# ----------------------------------------------------------------------
# Makefile  Build, simulate and sign off tatune
# ----------------------------------------------------------------------
PYTHON    ?= python3
PDK_ROOT  ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := gm_cell gm_term gm_return gm_test cmfb bias buffer slicer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH    ?= ac
CORNER   ?= tt

.PHONY: all deps netlist layout main test sim results crossings spectra flow plots clean

all: deps netlist main

# ---------------------------------------------------------------- Python
deps:
	@$(PYTHON) -c "import numpy, scipy, spicelib, pytest, klayout.db, matplotlib" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet -r requirements.txt

# ---------------------------------------------------------------- schematics
# xschem exits 1 without a netlist when HOME has no .xschem folder, and now
# and then for no reason it reports, so each schematic gets three attempts.
# The gyrator's bench includes the bias cell as a plain subcircuit, with the
# .subckt and .ends lines that xschem writes as comments for a top level.
netlist: $(NETLISTS) build/xschem/subckt/bias.spice

build/xschem/subckt/%.spice: build/xschem/%.spice
	@mkdir -p build/xschem/subckt
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	@for attempt in 1 2 3; do \
	  xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $< && break; \
	  echo "xschem exited $$? on $<, attempt $$attempt"; \
	done
	@grep -q '^\*\*\.subckt $*\b' $@ || { echo "$@: no subcircuit $* in the netlist"; rm -f $@; exit 1; }

# ---------------------------------------------------------------- layout
# Magic draws the gyrator; after a Tcl error its log lacks the last line.
# The LVS reference is the gm_term and cmfb netlists without the kit's
# estimated wire loads (cparasitic), which the drawn block replaces.
layout: build/layout/gyrator.gds

build/layout/gyrator.gds: layout/gyrator.tcl build/xschem/gm_term.spice build/xschem/cmfb.spice
	@mkdir -p build/layout/lvs
	@rm -f $@
	cd build/layout && magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  ../../layout/gyrator.tcl </dev/null >magic.log 2>&1; \
	  grep -q '^gyrator: wrote' magic.log && ! grep -q 'Error' magic.log || \
	  { tail -20 magic.log; rm -f gyrator.gds; exit 1; }
	@for cell in gm_term cmfb; do \
	  grep -v ' cparasitic ' build/xschem/$$cell.spice > build/layout/lvs/$$cell.spice; \
	done

# ---------------------------------------------------------------- main job
# The start bench is the testmode deck cut to 30 us, without the counter and
# the model, so make stays short. The whole testmode bench runs in make test.
main: deps netlist layout
	signoff sim signoff/tatune.toml ac --corner tt --samples 0
	signoff sim records/tatune.toml start --corner tt --samples 0 \
	  --out build/records/start.tt

sim: deps netlist layout
	signoff sim signoff/tatune.toml $(BENCH) --corner $(CORNER) --samples 0

# ---------------------------------------------------------------- tests and sign-off
test: deps netlist layout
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
# startup bias, headroom followers, xtest and testmode with the slicer). A
# missed row does not stop the rest.
crossings: deps netlist layout
	@status=0; for corner in ss_cold_bcs ff_hot_wcs ff_hot_high; do \
	  for bench in ac loops cmfb startup headroom xtest testmode; do \
	    signoff sim crossings/tatune.toml $$bench --corner $$corner --samples 0 \
	      --out build/crossings/$$bench.$$corner || status=1; \
	  done; \
	done; \
	exit $$status

# ---------------------------------------------------------------- spectra
# Outside CI: two-tone intermodulation and a long output spectrum on the
# model characterised at tt, ss_cold (worst HD3) and ff_hot (worst noise),
# through records/tatune.toml into build/records.
spectra: deps netlist layout
	@status=0; for corner in tt ss_cold ff_hot; do \
	  signoff sim records/tatune.toml spectra --corner $$corner --samples 0 \
	    --out build/records/spectra.$$corner || status=1; \
	done; \
	exit $$status

# ---------------------------------------------------------------- counter layout
# The counter through the OpenROAD flow into build/flow, with its slack,
# routing violations and layout picture (build/flow/counter.png).
flow:
	bash flow/run.sh

results:
	$(PYTHON) -m tatune.results signoff/tatune.limits.toml signoff/tatune.toml \
	  build/signoff/tatune/spec/values.csv README.md
	$(PYTHON) -m tatune.results signoff/tatune.limits.toml signoff/tatune.toml \
	  build/signoff/tatune/spec/values.csv doc/datasheet.rst

# Datasheet curves from the last full run of signoff/tatune.toml
plots:
	$(PYTHON) -m tatune.plots build/signoff/tatune

clean:
	rm -rf build
