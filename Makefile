SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c

configs := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
rtl_sources := rtl/spanull_sequencer.sv

.PHONY: all rtl sim test measure-tests dr3 results clean

all: rtl

rtl: build/rtl/spanull_sequencer.vvp

build/rtl/spanull_sequencer.vvp: $(rtl_sources)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $(rtl_sources)

# channel at typical from enable through 20 fF at 100 Hz, with a plot of the output
sim: rtl
	tclsh scripts/channel_sim.tcl

measure-tests:
	tclsh tests/measure_tests.tcl

test: rtl measure-tests
	for config in $(configs); do signoff run $$config; done
	cat signoff/pending

# design review DR3: +1 % on one multiplier load in a copy moves the offset figure by about 9 mV
dr3: rtl
	tclsh scripts/dr3_load_step.tcl

clean:
	rm -rf build

# README results from the last signoff run
results:
	tclsh scripts/results_table.tcl
