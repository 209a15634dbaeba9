# Resistance check of the array's vss return, outside CI: the rc deck on the C-only and on the
# resistance-extracted array, side by side, then the computed network of the drawn return.
# RC_BENCHES="rc bits" adds each branch alone, ten operating points more for each temperature.
RC_TEMPS ?= -20,105
RC_BENCHES ?= rc

.PHONY: rc-check
rc-check: netlist layout
	@test -n "$(PYTHON_EXE)" || { echo "rc-check: PYTHON_EXE is not set"; exit 1; }
	signoff sim rc/dac_rc.toml $(RC_BENCHES) --corner tt --at temp=$(RC_TEMPS) --samples 0 -j 2 -D parasitics=c --out build/rc/c
	signoff sim rc/dac_rc.toml $(RC_BENCHES) --corner tt --at temp=$(RC_TEMPS) --samples 0 -j 2 --out build/rc/rc
	$(PYTHON) rc/table.py build/rc/c build/rc/rc
	$(PYTHON_EXE) rc/network.py layout/dac.tcl build/layout/dac.gds
