PYTHON ?= python3
BUILD := build

.PHONY: all cosim test signoff check cal smoke reset-tb clean

all: cosim

cosim:
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen -- --build-jobs 2 --x-initial 0 \
		--top-module ribcoil_cal_cosim \
		$(CURDIR)/rtl/ribcoil_cal.sv $(CURDIR)/rtl/ribcoil_cal_cosim.sv
# vlnggen names its output after a .v source and finds none among .sv files,
# so the library comes out as .so and is renamed here. ngspice exits 0 even when
# Verilator fails, and then this mv is what stops the build.
	mv $(BUILD)/cosim/.so $(BUILD)/cosim/ribcoil_cal_cosim.so

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: all
	signoff run signoff/ribcoil.toml

check: all test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

smoke: cosim
	mkdir -p $(BUILD)/smoke
	printf 'set ngbehavior=hsa\nset num_threads=1\n' > $(BUILD)/smoke/.spiceinit
# the deck names no path outside the project, so the kit's files come in here
	printf '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.include $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n' > $(BUILD)/smoke/kit.spice
	cd $(BUILD)/smoke && ngspice -b ../../tests/cases/cosim_smoke.sp

reset-tb:
	mkdir -p $(BUILD)/tb
	iverilog -g2012 -o $(BUILD)/tb/ribcoil_cal_reset_tb.vvp rtl/ribcoil_cal.sv rtl/tb/ribcoil_cal_reset_tb.sv
	vvp -n $(BUILD)/tb/ribcoil_cal_reset_tb.vvp

cal: all
	signoff sim signoff/ribcoil.toml cal --corner tt

clean:
	rm -rf $(BUILD)
