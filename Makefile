# Santilo build and test entry points

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(patsubst %,build/netlists/%.spice,$(CELLS))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV := build/venv
TT := tt_025C_1v80

# Benches started by signoff find numpy and matplotlib through PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv netlists lane ringrun phases-mismatch test plots clean

all: netlists

venv: $(VENV)/done

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/netlists/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/$(@D) $< >$@.log 2>&1
	@test -s $@ || { cat $@.log; echo "xschem wrote no netlist for $*"; exit 1; }

# The whole transistor lane at the typical corner, with its eye. signoff sim exits 1 while a row of the bench
# has no figure yet (model_agreement), so the bench's own result line decides.
LANE_RUN := build/signoff/santilo.sim.lane/spec/lane/$(TT)

lane: venv netlists
	-signoff sim signoff/santilo.toml lane --corner $(TT)
	@grep -q "^prbs7_errors = " $(LANE_RUN)/command.log || { echo "the lane bench gave no result; see $(LANE_RUN)/command.log"; exit 1; }
	@mkdir -p build/lane
	cp $(LANE_RUN)/eye.png build/lane/eye_$(TT).png
	@echo "eye: build/lane/eye_$(TT).png"

ringrun: venv netlists
	signoff sim signoff/santilo.toml ringrun --corner $(TT)

# Spread of the quarter-phase spacing error over 64 mismatch samples at the typical corner. Each run of the
# bench keeps two ngspice processes busy. signoff sim exits 1 when a sample misses its row, so the spread is
# written from the table whatever the verdict, and fails unless all 64 samples gave a value.
PHASES_SAMPLES := 64
PHASES_JOBS ?= 4
PHASES_RUN := build/signoff/phases_mismatch

phases-mismatch: venv netlists
	-signoff sim signoff/santilo.toml phases --corner $(TT) --samples $(PHASES_SAMPLES) -j $(PHASES_JOBS) --out $(PHASES_RUN)
	$(VENV)/bin/python -m santilo.phases $(PHASES_RUN)/spec/values.csv phase_spacing_mismatch $(PHASES_SAMPLES) \
		build/phases_mismatch.txt

plots: venv
	$(VENV)/bin/python channel/plot.py

# Project tests, then every signoff configuration whole
test: venv netlists
	$(VENV)/bin/python -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
