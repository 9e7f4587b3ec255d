# Mazer-Lux build

# make frame   runs the frame bench at the typical corner and prints the held outputs
# make check   runs the tests and the whole sign-off
# make cosim   builds the d_cosim library of the sequencer (build/sequencer/sequencer_cosim.so)
# make gates   synthesises the sequencer onto sky130_fd_sc_hd (build/sequencer/sequencer_gates.spice)
# make layout  draws the integrator with Magic (build/layout/integrator.gds)
# make plots   runs a typical frame and the noise bench and draws the datasheet's plots into doc/plots
# make records runs the model at tt, slow and fast and writes doc/records.md with its plots
# make crossings   runs the crossing corners outside sign-off, make crossings-trimmed one of them at the trimmed code
# make test    runs the Python tests
# make sequencer-dev   runs the sequencer's development decks in build/dev/sequencer
# make offset-slow     runs the offset bench with 200 mismatch samples at the slow corner
# make powerup         runs the first frames after power-up, make acquisition a switched ADC input on OUT

PDK_ROOT ?= /opt/pdk
CELL_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(CELL_LIBRARY)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(CELL_LIBRARY)/spice/sky130_fd_sc_hd.spice
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen
PYTHON ?= python3

# Keep to plain cells with the four usual supply pins
DONT_USE := -dont_use *lpflow* -dont_use *probe* -dont_use *udp* -dont_use *clkdly* \
	-dont_use *_0 -dont_use *dlygate* -dont_use *diode* -dont_use *conb*

SEQUENCER_BUILD := build/sequencer
SEQUENCER_RTL := rtl/sequencer.sv
COSIM_RTL := rtl/sequencer_cosim.sv $(SEQUENCER_RTL)

CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup frame check cosim gates layout test sequencer-dev clean

all: cosim gates layout

# Install the Python packages and build the sequencer views
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	$(MAKE) all

frame: setup
	signoff sim signoff/mazer_lux.toml frame --corner tt

check: setup layout
	$(PYTHON) -m pytest -q tests
	for configuration in $(CONFIGURATIONS); do signoff run $$configuration || exit 1; done

cosim: $(SEQUENCER_BUILD)/sequencer_cosim.so

gates: $(SEQUENCER_BUILD)/sequencer_gates.spice

test:
	$(PYTHON) -m pytest -q tests

# Draw the integrator
# Magic leaves a batch run with status 0 after a Tcl error, so each rule removes its
# output first and fails when the script did not write it again.
LAYOUT_BUILD := build/layout
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_BUILD)/integrator.gds

$(LAYOUT_BUILD)/%.gds: layout/%.tcl
	mkdir -p $(LAYOUT_BUILD)
	rm -f $@
	$(MAGIC) $< > $(LAYOUT_BUILD)/$*.log 2>&1 || { tail -20 $(LAYOUT_BUILD)/$*.log; exit 1; }
	test -s $@ || { tail -20 $(LAYOUT_BUILD)/$*.log; exit 1; }
	grep -E "^$*:" $(LAYOUT_BUILD)/$*.log || true

$(LAYOUT_BUILD)/integrator.gds: $(LAYOUT_BUILD)/ota_int.gds $(LAYOUT_BUILD)/int_core.gds

# Run the crossing corners, outside sign-off
# CROSSINGS_CELLS points the blocks at another copy of cells/, CROSSINGS_OUT moves the runs.
CROSSINGS_CELLS ?= cells
CROSSINGS_OUT ?= build/crossings
CROSSING_CORNERS := ff_1v71_85c,slow,ss_1v71_m40c_rc_low,fast_rc_high

.PHONY: crossings plots records

crossings: setup
	signoff sim crossings/crossings.toml frame pm_integrator pm_cds --corner $(CROSSING_CORNERS) \
	    --samples 0 -j 2 -D cells=$(CROSSINGS_CELLS) --out $(CROSSINGS_OUT)

# Run the frame bench at the production trim code of one crossing
# CROSSING_TRIMMED picks the corner, CROSSINGS_TRIMMED_OUT moves the run.
CROSSING_TRIMMED ?= ff_1v71_85c
CROSSINGS_TRIMMED_OUT ?= build/crossings_trimmed

.PHONY: crossings-trimmed

crossings-trimmed: setup
	signoff sim crossings/crossings.toml frame_trimmed --corner $(CROSSING_TRIMMED) \
	    --samples 0 -j 1 -D cells=$(CROSSINGS_CELLS) --out $(CROSSINGS_TRIMMED_OUT)

# Build the co-simulation library
# vlnggen names its output after a .v source and, given only .sv sources,
# writes a file called ".so" and exits 0 even when Verilator fails. The rule
# therefore renames that file, and the rename fails when nothing was built.
# --x-initial-edge lets a reset held low from time zero act at once. Without it
# the outputs sit at 0 until the first clock edge.
$(SEQUENCER_BUILD)/sequencer_cosim.so: $(COSIM_RTL) Makefile
	mkdir -p $(SEQUENCER_BUILD)
	rm -rf $(SEQUENCER_BUILD)/_obj_dir $(SEQUENCER_BUILD)/.so $@
	cd $(SEQUENCER_BUILD) && ngspice $(VLNGGEN) -- --top-module sequencer_cosim -Wall --x-initial-edge \
	    $(addprefix $(CURDIR)/,$(COSIM_RTL)) > vlnggen.log 2>&1
	mv $(SEQUENCER_BUILD)/.so $@

# Synthesise the gate-level netlist
$(SEQUENCER_BUILD)/sequencer_gates.json: $(SEQUENCER_RTL) Makefile
	mkdir -p $(SEQUENCER_BUILD)
	yosys -q -l $(SEQUENCER_BUILD)/yosys.log -p "\
	    read_slang $(SEQUENCER_RTL); \
	    synth -top sequencer -flatten; \
	    dfflibmap -liberty $(LIBERTY) $(DONT_USE); \
	    abc -liberty $(LIBERTY) $(DONT_USE); \
	    opt_clean -purge; \
	    stat -liberty $(LIBERTY); \
	    write_json $@"

$(SEQUENCER_BUILD)/sequencer_gates.spice: $(SEQUENCER_BUILD)/sequencer_gates.json scripts/gates_to_spice.py
	$(PYTHON) scripts/gates_to_spice.py --top sequencer --name sequencer_gates \
	    --cells $(CELL_SPICE) $< $@

# Run the sequencer's development decks
# d_cosim opens its library path as written, so a link named $ROOT in the run
# folder stands in for the substitution that signoff makes.
sequencer-dev: cosim gates
	mkdir -p build/dev/sequencer
	ln -sfn $(CURDIR) 'build/dev/sequencer/$$ROOT'
	ngspice -b benches/dev/sequencer_cosim.sp > build/dev/sequencer/sequencer_cosim.log 2>&1 \
	    || { tail -20 build/dev/sequencer/sequencer_cosim.log; exit 1; }
	grep -E "^(sequencer_cosim:|edge_failures)" build/dev/sequencer/sequencer_cosim.log
	ngspice -b benches/dev/sequencer_gates.sp > build/dev/sequencer/sequencer_gates.log 2>&1 \
	    || { tail -20 build/dev/sequencer/sequencer_gates.log; exit 1; }
	grep -E "^(sequencer_gates:|idd_ua)" build/dev/sequencer/sequencer_gates.log

# Run the sequencer's testbench, reset test and flow
# SEQUENCER_RUNS moves their run folders away from other runs.
SEQUENCER_RUNS ?= $(SEQUENCER_BUILD)

.PHONY: sequencer-bench sequencer-reset sequencer-flow

sequencer-bench:
	$(PYTHON) -m mazer.sequencer_bench --work $(SEQUENCER_RUNS)/bench

sequencer-reset:
	$(PYTHON) -m mazer.sequencer_reset --work $(SEQUENCER_RUNS)/reset

sequencer-flow:
	$(PYTHON) -m mazer.sequencer_flow --work $(SEQUENCER_RUNS)/flow

clean:
	rm -rf $(SEQUENCER_BUILD)

# Run the offset bench with 200 mismatch samples at the slow corner, outside sign-off
# OFFSET_SAMPLES sets the sample count, OFFSET_JOBS the parallel runs, OFFSET_OUT moves them.
OFFSET_SAMPLES ?= 200
OFFSET_JOBS ?= 2
OFFSET_OUT ?= build/offset_slow

.PHONY: offset-slow

offset-slow: setup
	signoff sim signoff/mazer_lux.toml offset --corner slow --samples $(OFFSET_SAMPLES) -j $(OFFSET_JOBS) \
	    --out $(OFFSET_OUT)
	$(PYTHON) -m mazer.offset_spread $(OFFSET_OUT)/spec/values.csv

# Draw the datasheet's plots from a typical frame run, a noise run and the layout
# A missed row makes signoff sim exit non-zero, so the plots go on when its output is there.
# PLOTS_OUT moves the runs.
PLOTS_OUT ?= build/plots
PYTHON_KLAYOUT ?= $(PYTHON_EXE)

plots: setup layout
	signoff sim signoff/mazer_lux.toml frame --corner tt --samples 0 -j 1 --out $(PLOTS_OUT)/frame \
	    || test -s $(PLOTS_OUT)/frame/spec/frame/tt/frame.txt
	signoff sim signoff/mazer_lux.toml noise --corner tt --samples 0 -j 1 --out $(PLOTS_OUT)/noise \
	    || test -s $(PLOTS_OUT)/noise/spec/values.csv
	mkdir -p doc/plots
	PYTHONPATH=. $(PYTHON) scripts/frame_plot.py $(PLOTS_OUT)/frame/spec/frame/tt/frame.txt doc/plots/frame.png \
	    --start-us 4.32 --frames 3
	PYTHONPATH=. $(PYTHON) scripts/snr_plot.py $(PLOTS_OUT)/noise/spec/values.csv doc/plots/snr.png
	$(PYTHON_KLAYOUT) scripts/layout_png.py build/layout/integrator.gds doc/plots/layout.png --width 1100 --height 340

# Write the model records, outside sign-off
# RECORDS_OUT moves the runs.
RECORDS_OUT ?= build/records

records: setup layout
	signoff sim records/records.toml records --corner tt,slow,fast --samples 0 -j 1 --out $(RECORDS_OUT)
	$(PYTHON) -m mazer.records --write $(RECORDS_OUT)/spec/records

# Run the first frames after power-up and the switched ADC input, outside sign-off
# POWERUP_CORNERS and ACQUISITION_CORNERS pick the corners, USAGE_JOBS the parallel runs, USAGE_OUT moves them.
POWERUP_CORNERS ?= tt,slow,fast
ACQUISITION_CORNERS ?= tt,slow,fast,fast_rc_high
USAGE_JOBS ?= 2
USAGE_OUT ?= build/usage

.PHONY: powerup acquisition

powerup: setup layout
	signoff sim usage/usage.toml powerup --corner $(POWERUP_CORNERS) --samples 0 -j $(USAGE_JOBS) \
	    --out $(USAGE_OUT)/powerup

acquisition: setup layout
	signoff sim usage/usage.toml acquisition --corner $(ACQUISITION_CORNERS) --samples 0 -j $(USAGE_JOBS) \
	    --out $(USAGE_OUT)/acquisition
