# BUGLE build, tests and sign-off

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := dac bias isolation comparator
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
PYTHON ?= python3

.PHONY: all netlist test signoff budget clean
all: netlist sar

netlist: $(NETLISTS)

# xschem wants a .xschem folder in HOME and exits 0 even when it writes nothing
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< > build/xschem/$*.log 2>&1 || true
	@grep -q '^\.subckt $* ' $@ || { cat build/xschem/$*.log; echo "netlist: xschem wrote no subcircuit for $*"; exit 1; }

include rtl/sar.mk

test: all
	$(PYTHON) -m pytest -q tests

budget: all
	$(PYTHON) budget/error_budget.py --noise-from-signoff

signoff: all
	signoff run signoff/bugle.toml

clean:
	rm -rf build spec

.PHONY: isolation-characterization
isolation-characterization: netlist
	cd tests/cases && ngspice -b isolation_loop.sp
