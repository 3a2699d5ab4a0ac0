SHELL := bash
.DELETE_ON_ERROR:
.SHELLFLAGS := -eu -o pipefail -c

configs := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
rtl_sources := rtl/spanull_sequencer.sv
drawn := spanull_multiplier spanull_compensator spanull_frontend
PDK_ROOT ?= /opt/pdk

.PHONY: all rtl layout layout-png sim test script-tests dr2 dr3 dr7 dr8 dr9 dr14 startup-mismatch overload static-range crossings offset-terms model-record results clean

all: rtl layout

rtl: build/rtl/spanull_sequencer.vvp

build/rtl/spanull_sequencer.vvp: $(rtl_sources)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $(rtl_sources)

# demodulator core from the kit's device generators; Magic writes its cells beside itself
layout: $(drawn:%=build/layout/%.gds) $(drawn:%=build/layout/%.spice)

build/layout/%.gds: layout/%.tcl layout/metal.tcl
	rm -rf build/layout/$* $@
	mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../../$< < /dev/null > magic.log 2>&1
	test -s $@ || { tail -20 build/layout/$*/magic.log; exit 1; }

# the netlist that the channel's testbenches simulate: Magic's extraction, fingers merged
build/layout/%.spice: build/layout/%.gds scripts/extract.tcl scripts/merge_fingers.tcl cells/%.spice
	rm -rf build/layout/$*/extract
	mkdir -p build/layout/$*/extract
	cp $< build/layout/$*/extract/
	cd build/layout/$*/extract && CELL=$* magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../../../scripts/extract.tcl < /dev/null > magic.log 2>&1
	test -s build/layout/$*/extract/$*.extracted.spice || { tail -20 build/layout/$*/extract/magic.log; exit 1; }
	tclsh scripts/merge_fingers.tcl build/layout/$*/extract/$*.extracted.spice cells/$*.spice > $@

# pictures of the drawn cells for the documents
layout-png: layout
	klayout -zz -r scripts/layout_png.py

# channel at typical from enable through 20 fF at 100 Hz, with a plot of the output
sim: rtl
	tclsh scripts/channel_sim.tcl

# known answers for the testbenches' measurements, the model testbench's fits, the model, the
# finger merge and the node capacitance listing
script-tests: rtl
	tclsh tests/measure_tests.tcl
	tclsh tests/parameters_tests.tcl
	tclsh tests/model_tests.tcl
	tclsh tests/merge_tests.tcl
	tclsh tests/node_caps_tests.tcl

# the configurations run side by side, each in its own folder, and their logs are printed in turn;
# the two drawn cells' configurations take three jobs each, one for each corner of their row; the
# channel's takes twelve, because signoff shares them out among its four planted faults, and three let
# each faulted copy run its row's three corners at once (the jobs are single-threaded ngspice runs,
# which share the cores)
test: rtl layout script-tests
	mkdir -p build/logs
	pids=(); for config in $(configs); do \
	  cores=$$([ $$config = signoff/spanull.toml ] && echo "-j 12" || echo "-j 3"); \
	  signoff run $$cores $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids+=($$!); \
	done; \
	status=0; for pid in "$${pids[@]}"; do wait $$pid || status=1; done; \
	for config in $(configs); do cat build/logs/$$(basename $$config .toml).log; done; \
	cat signoff/pending; \
	exit $$status

# design review DR3: +1 % on one multiplier load in a copy moves the offset figure by about 9 mV
dr3: rtl
	tclsh scripts/dr3_load_step.tcl

# design review DR2: the channel with the carrier on over 10 mismatch samples against the offset
# testbench, and the output shift for Cp of 3.00 against 3.03 pF
dr2: rtl
	tclsh scripts/records.tcl carrier_on
	tclsh scripts/records.tcl cp_imbalance

# design review DR7: the ready testbench at ff_hot with the integrator starting at vdd
dr7: rtl
	tclsh scripts/records.tcl corp_preset

# design review DR8: leakage of the compensator's fast branch in track mode, on the schematic
dr8: rtl
	tclsh scripts/records.tcl fast_leak

# design review DR9: a 1 mV tone at 100 Hz at a signal-pair gate
dr9: rtl
	tclsh scripts/records.tcl tone

# the bias block's start-up over 30 mismatch samples at ss_cold and ff_hot
startup-mismatch: rtl
	tclsh scripts/records.tcl startup_mismatch

# the channel held at five times full scale for 0.2 ms after ready, and its recovery, at each corner
overload: rtl
	tclsh scripts/records.tcl overload

# the largest static sense-capacitor mismatch at which full scale still fits the output swing,
# at ss_cold and 1.62 V
static-range: rtl
	tclsh scripts/records.tcl static_range

# design review DR14: the ready testbench at ss_cold for acq 0 to 3, with the fast loop's margin
dr14: rtl
	tclsh scripts/records.tcl acquisition

# block testbenches, offset and noise at the crossings of process, supply, temperature and passives
crossings: rtl
	tclsh scripts/records.tcl crossings

# design review DR23: the transistor channel's gain at 10 Hz against 100 Hz at typical, each read at
# the peak of a quarter period of sine from the carrier's return; the model testbench at tt gives
# the netlists, then the two runs take about 55 minutes on one core
.PHONY: band-low
band-low: rtl layout
	tclsh scripts/band_low.tcl

# the model's band and full-scale linearity at each corner, against the transistor channel at tt
model-record: rtl layout
	tclsh scripts/model_record.tcl

# one-sigma output offset of each block alone at each corner
offset-terms: rtl
	tclsh scripts/offset_terms.tcl

clean:
	rm -rf build

# README results from the last signoff run
results:
	tclsh scripts/results_table.tcl
