# BUGLE build, tests and sign-off

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := dac bias isolation comparator
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
PYTHON ?= python3

.PHONY: all netlist test signoff budget clean
all: netlist sar layout

netlist: $(NETLISTS) build/xschem/dac_schematic.spice

# xschem wants a .xschem folder in HOME and exits 0 even when it writes nothing
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< > build/xschem/$*.log 2>&1 || true
	@grep -q '^\.subckt $* ' $@ || { cat build/xschem/$*.log; echo "netlist: xschem wrote no subcircuit for $*"; exit 1; }

# The dac schematic under a name of its own, which no layout key replaces, for the schematic's carry
build/xschem/dac_schematic.spice: build/xschem/dac.spice
	sed -e 's/^\.subckt dac /.subckt dac_schematic /' -e 's/^\.ends$$/.ends dac_schematic/' $< > $@
	@grep -q '^\.subckt dac_schematic ' $@ || { echo "netlist: no dac_schematic subcircuit in $@"; exit 1; }

include rtl/sar.mk

# Layouts: Magic draws each leaf and writes its GDS in the same run, since the generated device
# cells live in memory only. Magic can exit 0 after a script error, or after leaving out contacts it
# could not fit, so the GDS and the log are checked.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

.PHONY: layout layout-png
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; echo "layout: Magic wrote no GDS for $*"; exit 1; }
	@! grep -q 'problems occurred' build/layout/$*.log || { grep -B5 'problems occurred' build/layout/$*.log; \
	  rm -f $@; echo "layout: Magic reported problems in $* (a via it could not draw is left out of the GDS)"; exit 1; }

layout-png: $(LAYOUTS:build/layout/%.gds=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds layout/render.py
	@test -n "$(PYTHON_EXE)" || { echo "layout-png: PYTHON_EXE is not set"; exit 1; }
	$(PYTHON_EXE) layout/render.py $< $@

test: all
	$(PYTHON) -m pytest -q tests

budget: all
	$(PYTHON) budget/error_budget.py --noise-from-signoff

signoff: all
	set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config; done

clean:
	rm -rf build spec

# The model's transitions at tt, without mismatch, for the SAR logic's testbench; the table is
# generated and committed
.PHONY: transitions
transitions: all
	signoff sim signoff/bugle.toml linearity --corner tt --samples 0 --out build/transitions
	$(PYTHON) -m model.export build/transitions/spec/linearity/tt/linearity.json rtl/transitions_tt.txt

.PHONY: isolation-characterization
isolation-characterization: netlist
	cd tests/cases && ngspice -b isolation_loop.sp

# Crossings of the specification's ranges that CI does not run: each block's shortest bench and the
# conversions once at each crossing (each row at its own inputs: the five mid-code inputs, the
# lowest codes and the input error), two ngspice runs at a time for each crossing
# (make -j 3 crossings runs three crossings at once). Every run goes on after a failure, and the
# target fails at the end if any run failed or missed a row.
CROSSINGS := ff_1v7_hot:105 ss_1v9_cold:-20 ss_low_rc:-20 ff_high_rc:105 tt_cold:-20 tt_hot:105
CROSSING_BENCHES := carry loop resolve noise convert
CROSSING_TARGETS := $(foreach crossing,$(CROSSINGS),crossing-$(firstword $(subst :, ,$(crossing))))

.PHONY: crossings $(CROSSING_TARGETS)
crossings: $(CROSSING_TARGETS)
	@cat $(CROSSING_TARGETS:crossing-%=build/crossings/%.failed) > build/crossings/failed
	@if [ -s build/crossings/failed ]; then echo "crossings: failed or missed a row:"; cat build/crossings/failed; exit 1; fi
	@echo "crossings: every run ended and met its rows"

$(CROSSING_TARGETS): crossing-%: all
	@mkdir -p build/crossings
	@corner=$*; temp=$(lastword $(subst :, ,$(filter $*:%,$(CROSSINGS)))); \
	: > build/crossings/$$corner.failed; \
	for bench in $(CROSSING_BENCHES); do \
	  command="signoff sim crossings/crossings.toml $$bench --corner $$corner --at temp=$$temp --samples 0 -j 2 --out build/crossings/$$corner/$$bench"; \
	  echo "$$command"; \
	  $$command > build/crossings/$$corner-$$bench.log 2>&1 || echo "$$corner/$$bench" >> build/crossings/$$corner.failed; \
	  grep '^row ' build/crossings/$$corner-$$bench.log; \
	done

# The results table of doc/crossings.rst, from the logs of the last make crossings
.PHONY: crossings-table
crossings-table:
	$(PYTHON) crossings/table.py build/crossings doc/crossings_results.rst

# Datasheet plots and tables
include doc/doc.mk
include rc/rc.mk
