PYTHON ?= python3
BUILD := build

.PHONY: all cosim layout picture floorplan plots test signoff check cal model crossings modes smoke reset-tb logic flow clean

all: cosim layout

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

# one Magic script a drawn block; each empties its own folder build/layout/CELL first and
# writes the extracted netlist last, so a missing netlist means that it stopped
DRAWN := pa_cell rf_buf det cmp

layout:
	for cell in $(DRAWN); do \
		magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
			layout/$$cell.tcl < /dev/null && test -f $(BUILD)/layout/$$cell/$$cell.spice || exit 1; \
	done

picture: layout
	$(PYTHON_EXE) layout/picture.py

# every block's size comes from build/layout and the logic's die from build/flow, so make
# layout and make flow come first
floorplan:
	$(PYTHON) layout/floorplan.py

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

# every configuration runs even when one fails, and the target fails after
signoff: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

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

# the model bench and the reset bench together, as signoff runs them
logic:
	rtl/tb/logic_bench.sh

flow:
	flow/run.sh

cal: all
	signoff sim signoff/ribcoil.toml cal --corner tt

model: all
	signoff sim signoff/ribcoil.toml model --corner tt

# the datasheet's curves, from the CI run's folder unless RUNS names others
RUNS ?= $(BUILD)/signoff/ribcoil
plots:
	$(PYTHON) doc/plots.py $(RUNS)

# the specification's crossings, outside CI; every run is kept in build/crossings
crossings: all
	signoff sim bench/crossings.toml cell det detcmp network pa_full cal -j 4 --samples 0 \
		--corner ff_hot_low,ss_hot_lowpass,ff_cold_highpass --out build/crossings/whole
	signoff sim bench/crossings.toml cell -j 4 \
		--corner sf_cold,fs_cold,sf_hot,fs_hot --out build/crossings/cell
	signoff sim bench/crossings.toml cal -j 4 --samples 6 --seed 2 \
		--corner ff_cold_low --out build/crossings/cal_mismatch

# MAN from parked cells to code 15 and TRIM from -4 to +3 after DONE, at ff_cold, outside CI
modes: all
	signoff sim bench/modes.toml man_ramp trim_ramp -j 2 --corner ff_cold --out build/modes

clean:
	rm -rf $(BUILD)
