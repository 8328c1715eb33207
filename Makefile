PDK_ROOT ?= /opt/pdk
PYTHON ?= python3

CELL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: logic
.DELETE_ON_ERROR:

# LOGIC
logic: build/sequencer.vvp build/sequencer_gates.v build/sequencer_gates.spice

build:
	mkdir -p $@

build/sequencer.vvp: rtl/sequencer.sv | build
	iverilog -g2012 -Wall -s sequencer -o $@ $<

# abc writes its scratch files under TMPDIR.
build/sequencer_gates.v build/sequencer_gates.json &: rtl/sequencer.sv synth/sequencer.tcl | build
	TMPDIR=/tmp LIBERTY=$(CELL_LIBERTY) NETLIST=build/sequencer_gates.v JSON=build/sequencer_gates.json \
		yosys -q -l build/sequencer_synth.log -c synth/sequencer.tcl

build/sequencer_gates.spice: build/sequencer_gates.json scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< --top sequencer --cells $(CELL_SPICE) -o $@

# LAYOUT
include layout/layout.mk

# MAIN JOB AND TESTS
.PHONY: setup function test signoff trim_pins_check
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

function: setup logic layout
	signoff sim signoff/porphase.toml function --corner tt

# Every configuration in signoff/ is run whole; the pending list is printed first so the log shows what is open.
signoff: logic layout trim_pins_check
	cat signoff/pending
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1 ;; esac; done

# The benches' trim pin drivers are generated from the trim table and committed.
trim_pins_check:
	$(PYTHON) scripts/trim_pins.py --check

test: setup logic
	$(PYTHON) -m pytest -q
	$(MAKE) signoff

# STUDIES OUTSIDE CI
# Each runs once and its figures are recorded by hand in doc/crossings.md and doc/mismatch.md.
.PHONY: crossings mismatch
crossings: logic layout
	signoff sim studies/crossings.toml transconductor stability startup null --out build/studies/crossings
	$(PYTHON) scripts/study_table.py build/studies/crossings/spec/values.csv

mismatch: logic layout
	signoff sim studies/mismatch.toml irr_trimmed --samples 16 --out build/studies/mismatch
	$(PYTHON) scripts/study_table.py build/studies/mismatch/spec/values.csv

# FLOW
.PHONY: flow
flow:
	flow/run.sh

# DATASHEET
# The IF sweep runs once outside CI. The plots are drawn from it and from the sign-off run that the datasheet
# names, whose folder is given as RUN.
.PHONY: datasheet-runs datasheet-plots
RUN ?= build/signoff/porphase
# Each IF must put a whole number of RF periods in the fit window (1800 / f_IF in MHz a whole number), which
# 11 MHz does not, so 11.25 MHz stands beside 9 MHz.
datasheet-runs: logic layout
	signoff sim studies/datasheet.toml if_response --at f_if=5e6,7.5e6,9e6,1e7,1.125e7,1.25e7,1.5e7 --out build/studies/datasheet

datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py $(RUN) doc build/studies/datasheet
