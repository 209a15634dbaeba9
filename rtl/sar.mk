# SAR logic as a Verilator library for ngspice's d_cosim

SAR_SOURCES := rtl/sar.sv rtl/sar_cosim.sv
SAR_BUILD   := build/sar
SAR_LIBRARY := $(SAR_BUILD)/sar_cosim.so

.PHONY: sar
sar: $(SAR_LIBRARY)

# vlnggen names its library after the first *.v argument, so with *.sv sources it writes
# a bare .so and we rename it. ngspice exits 0 when the script stops on an error, so we
# check for the library ourselves.
$(SAR_LIBRARY): $(SAR_SOURCES) rtl/sar.mk
	rm -rf $(SAR_BUILD)/_obj_dir $(SAR_BUILD)/.so $@
	mkdir -p $(SAR_BUILD)
	cd $(SAR_BUILD) && ngspice vlnggen -- -Wall --top-module sar_cosim $(abspath $(SAR_SOURCES)) > vlnggen.log 2>&1 || true
	@test -f $(SAR_BUILD)/.so || { cat $(SAR_BUILD)/vlnggen.log; echo "sar: vlnggen built no library, see $(SAR_BUILD)/vlnggen.log"; exit 1; }
	mv $(SAR_BUILD)/.so $@
