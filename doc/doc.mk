# Datasheet plots and tables

DOC_TREE = $(shell git describe --always --dirty 2>/dev/null)
PLOT_SIM := signoff sim doc/plots/plots.toml
PLOT_INPUTS := doc/plots/plots.toml signoff/bugle.toml $(NETLISTS) build/layout/dac.gds $(SAR_LIBRARY) \
	benches/input_replica.spice benches/supplies.spice spice/wiring.spice doc/plots/common.py
CONVERSION_RUNS := build/plots/conversion/spec/conversion
LOOP_RUN := build/plots/loop_gain/spec/loop_gain/tt_iin_10u
REP_CORNERS := tt ss_cold ff_hot
REP_INPUTS := 0,5n,10n,20n,30n,40n,50n,100n,200n
SIGNOFF_REPORTS := build/signoff/bugle/report.json build/signoff/dac/report.json

.PHONY: plots plots-transistor plots-model results-table
plots: plots-transistor plots-model results-table

plots-transistor: doc/conversion.png doc/loop_gain.png doc/supply_current.rst doc/device_area.rst doc/rep_hold.rst

# Plot decks through signoff, so that the models and the extracted array are the sign-off's own.
# Each stamp holds the name of the tree that was simulated, and the plots and tables name that run.
build/plots/conversion/done: doc/plots/conversion.sp $(PLOT_INPUTS)
	@test -n "$(DOC_TREE)" || { echo "plots: no git tree to name the run; give DOC_TREE=name"; exit 1; }
	$(PLOT_SIM) conversion --corner tt --samples 0 -j 2 --at iin=10.547u,100.391u --out build/plots/conversion
	echo "$(DOC_TREE)" > $@

build/plots/loop_gain/done: doc/plots/loop_gain.sp $(PLOT_INPUTS)
	@test -n "$(DOC_TREE)" || { echo "plots: no git tree to name the run; give DOC_TREE=name"; exit 1; }
	$(PLOT_SIM) loop_gain --corner tt --samples 0 -j 2 --at iin=10u --out build/plots/loop_gain
	echo "$(DOC_TREE)" > $@

build/plots/rep_hold/%/done: benches/convert.sp benches/conversion.spice $(PLOT_INPUTS)
	@test -n "$(DOC_TREE)" || { echo "plots: no git tree to name the run; give DOC_TREE=name"; exit 1; }
	$(PLOT_SIM) rep_hold --corner $* --samples 0 -j 2 --at iin=$(REP_INPUTS) --out build/plots/rep_hold/$*
	echo "$(DOC_TREE)" > $@

doc/conversion.png: build/plots/conversion/done doc/plots/conversion.py
	rm -f $@
	$(PYTHON) doc/plots/conversion.py $(CONVERSION_RUNS)/tt_iin_100.391u $@ --run "$$(cat $<)"

doc/supply_current.rst: build/plots/conversion/done doc/plots/supply.py
	rm -f $@
	$(PYTHON) doc/plots/supply.py $(CONVERSION_RUNS)/tt_iin_10.547u $(CONVERSION_RUNS)/tt_iin_100.391u --out $@ --run "$$(cat $<)"

doc/loop_gain.png: build/plots/loop_gain/done doc/plots/loop_gain.py
	rm -f $@
	$(PYTHON) doc/plots/loop_gain.py $(LOOP_RUN) $@ --run "$$(cat $<)"

doc/rep_hold.rst: $(REP_CORNERS:%=build/plots/rep_hold/%/done) doc/plots/rep_hold.py
	rm -f $@
	$(PYTHON) doc/plots/rep_hold.py $(REP_CORNERS:%=build/plots/rep_hold/%) --out $@ \
	  --run "$$(sort -u $(REP_CORNERS:%=build/plots/rep_hold/%/done) | paste -sd ' ')"

doc/device_area.rst: $(NETLISTS) doc/plots/areas.py doc/plots/common.py
	rm -f $@
	@test -n "$(DOC_TREE)" || { echo "plots: no git tree to name the run; give DOC_TREE=name"; exit 1; }
	$(PYTHON) doc/plots/areas.py $(NETLISTS) --out $@ --run "$(DOC_TREE)"

# From the run folders of a whole signoff run on signoff/bugle.toml; RUN names that run
plots-model:
	@test -n "$(RUN)" || { echo "plots-model: give RUN=name of the signoff run that left build/signoff/bugle"; exit 1; }
	rm -f doc/linearity.png doc/agree.png doc/gain_offset.rst
	$(PYTHON) doc/plots/linearity.py doc/linearity.png --run "$(RUN)" --gain-table doc/gain_offset.rst
	$(PYTHON) doc/plots/agree.py doc/agree.png --run "$(RUN)"

results-table:
	@test -n "$(RUN)" || { echo "results-table: give RUN=name of the signoff runs that left $(SIGNOFF_REPORTS)"; exit 1; }
	rm -f doc/results_table.rst doc/reported_figures.rst
	$(PYTHON) doc/plots/results.py $(SIGNOFF_REPORTS) --run "$(RUN)" --out doc/results_table.rst \
	  --figures-out doc/reported_figures.rst
