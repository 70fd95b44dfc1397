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

.PHONY: all venv netlists lane ring ring-bias ring-dwell ring-tables ring-inject-ratio phase-table phases-mismatch phases-sensitivity phases-sensitivity-nominal crossed logic logic-lint training-plot bathtub-plot test plots clean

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

# --corner moves the rows kept at ss, -40 C to the corner named as well, so each ring run below pins its corner's
# own temperature to stay a single run
TEMP_tt_025C_1v80 := 25
TEMP_ss_105C_1v71 := 105
TEMP_ff_n40C_1v89 := -40

# signoff sim exits 1 while a ring row is missed, so the bench's own last line decides here too
RING_RUN := build/signoff/santilo.sim.ring/spec/ring

ring: venv netlists
	-signoff sim signoff/santilo.toml ring --corner $(TT) --at temp=$(TEMP_$(TT))
	@log=$$(ls $(RING_RUN)/$(TT)_*/command.log); \
	  grep -q "^bench_cpu_s = " $$log || { echo "the ring bench gave no result; see $$log"; exit 1; }

# The ring bench at tt with ibias 20 % low and high: band trim, reach and injection ratio at each, on the
# schematic, since the ratio is read from device currents. The two runs go one after the other, since an --at
# sweep runs its points at once.
RING_BIAS_RUN := build/signoff/santilo.sim.ring-bias

ring-bias: venv netlists
	@for scale in 0.8 1.2; do \
	  signoff sim signoff/santilo.toml ring --corner $(TT) --schematic --at temp=$(TEMP_$(TT)) \
	    --at ibias_scale=$$scale --at injection_ratio=1 --out $(RING_BIAS_RUN)-$$scale; \
	  log=$$(ls $(RING_BIAS_RUN)-$$scale/spec/ring/$(TT)_*/command.log); \
	  grep -q "^bench_cpu_s = " $$log || { echo "the ring bench gave no result; see $$log"; exit 1; }; \
	  grep -E "^(ibias_scale|band_code|omega_l_pct|reach_(low|high)_over_omega_l|injection_ratio_code[0-9]+) = " $$log; \
	done

# The ring bench at tt with every code after the mid code held a fixed 100 ns, to compare its 64-code table
# with the bench's own settled dwell; about 1,260 CPU s at tt, so it runs outside CI
RING_DWELL_RUN := build/signoff/santilo.sim.ring-dwell

ring-dwell: venv netlists
	-signoff sim signoff/santilo.toml ring --corner $(TT) --at temp=$(TEMP_$(TT)) --at dwell_ns=100 --out $(RING_DWELL_RUN)
	@log=$$(ls $(RING_DWELL_RUN)/spec/ring/$(TT)_*/command.log); \
	  grep -q "^bench_cpu_s = " $$log || { echo "the ring bench gave no result; see $$log"; exit 1; }; \
	  grep -E "^(phase_code[0-9]+_ui|settling_code[0-9]+_ps|deskew_(early_ui|late_ui|step_ps)) = " $$log

# Ring tables for the logic's test cases, one a corner in tests/cases: the ring bench's whole 64-code table, each
# side swept to its first unlocked code, beside a free-running detune code sweep at the bench's band code. The
# bench's exit status is left to the table script, which needs the bench's last figure. Outside CI; make -j3
# ring-tables runs the three corners at once.
RING_TABLE_CORNERS := tt_025C_1v80 ss_105C_1v71 ff_n40C_1v89
RING_TABLES_RUN := build/signoff/santilo.sim.ring-tables

ring-tables: $(addprefix ring-table-,$(RING_TABLE_CORNERS))

ring-table-%: venv netlists
	@mkdir -p build/signoff
	@commit=$$(git rev-parse HEAD); \
	  signoff sim signoff/santilo.toml ring --corner $* --at temp=$(TEMP_$*) --at whole_table=1 \
	    --out $(RING_TABLES_RUN)-$* > $(RING_TABLES_RUN)-$*.log 2>&1; \
	  $(VENV)/bin/python benches/ring_tables.py $(RING_TABLES_RUN)-$* $* $$commit tests/cases/ring_table_$*.csv

# Injection ratio (injection tail over stage 0's total current) at codes 0, 32 and 63, each read at the nearest
# locked code, from stage 0's tail currents over whole periods of the ring bench's sweeps to the lock edges.
# Device currents exist on the schematic ring only, so this runs outside CI, one corner after another.
RING_INJECT_RUN := build/signoff/santilo.sim.ring-inject

ring-inject-ratio: $(addprefix ring-inject-ratio-,$(RING_TABLE_CORNERS))

ring-inject-ratio-%: venv netlists
	@mkdir -p build/signoff
	-signoff sim signoff/santilo.toml ring --corner $* --schematic --at temp=$(TEMP_$*) --at injection_ratio=1 \
	  --out $(RING_INJECT_RUN)-$* > $(RING_INJECT_RUN)-$*.log 2>&1
	@log=$$(ls $(RING_INJECT_RUN)-$*/spec/ring/$*_*/command.log); \
	  grep -q "^bench_cpu_s = " $$log || { echo "the ring bench gave no result at $*; see $$log"; exit 1; }; \
	  echo "$*:"; grep -E "^(band_code|injection_ratio_code[0-9]+|bench_cpu_s) = |^note: injection_ratio" $$log

# The training's phase table, from the typical ring table
phase-table:
	$(VENV)/bin/python -m santilo.phase_table tests/cases/ring_table_$(TT).csv rtl/phase_table.sv

# Spread of the quarter-phase spacing error over 64 mismatch samples at the typical corner. signoff sim exits 1
# when a sample misses its row, so the spread is written from the table whatever the verdict, and fails unless
# all 64 samples gave a value.
PHASES_SAMPLES := 64
PHASES_JOBS ?= 4
PHASES_RUN := build/signoff/phases_mismatch

phases-mismatch: venv netlists
	-signoff sim signoff/santilo.toml phases --corner $(TT) --samples $(PHASES_SAMPLES) -j $(PHASES_JOBS) --out $(PHASES_RUN)
	$(VENV)/bin/python -m santilo.phases $(PHASES_RUN)/spec/values.csv phase_spacing_mismatch $(PHASES_SAMPLES) \
		build/phases_mismatch.txt

# Threshold sensitivities of the quarter-phase spacings at tt: the phases bench at its corner for the band and
# the end codes, then each device group moved by its sigma as a job of its own (make -j5 phases-sensitivity runs
# five at once), then the table. Outside CI; about 4 CPU-min a group.
SENSITIVITY_RUN := build/phases-sensitivity
SENSITIVITY_GROUPS := $(shell $(VENV)/bin/python benches/phases_sensitivity.py groups 2>/dev/null)

phases-sensitivity: $(addprefix $(SENSITIVITY_RUN)/,$(addsuffix .done,$(SENSITIVITY_GROUPS)))
	$(VENV)/bin/python benches/phases_sensitivity.py collect $(SENSITIVITY_RUN) $(TT) build/phases_sensitivity.rst

phases-sensitivity-nominal: $(SENSITIVITY_RUN)/nominal.done

$(SENSITIVITY_RUN)/nominal.done: | venv netlists
	@mkdir -p $(@D)
	-signoff sim signoff/santilo.toml phases --corner $(TT) --samples 0 --out $(SENSITIVITY_RUN)/nominal > $(SENSITIVITY_RUN)/nominal.log 2>&1
	@grep -q "^bench_cpu_s = " $(SENSITIVITY_RUN)/nominal/spec/phases/$(TT)/command.log || { echo "the phases bench gave no result; see $(SENSITIVITY_RUN)/nominal.log"; exit 1; }
	touch $@

$(SENSITIVITY_RUN)/%.done: $(SENSITIVITY_RUN)/nominal.done
	PHASES_GROUP=$* PHASES_NOMINAL=$(CURDIR)/$(SENSITIVITY_RUN)/nominal signoff sim benches/sensitivity.toml phases_sensitivity --corner $(TT) --out $(SENSITIVITY_RUN)/$* > $(SENSITIVITY_RUN)/$*.log 2>&1 || { tail -3 $(SENSITIVITY_RUN)/$*.log; exit 1; }
	touch $@

# Each block's shortest bench at the corners that the specification's ranges allow and the lock does not name
# (ss cold, ff hot at low supply, tt with passives high and low). Outside CI; each bench's own figures decide.
CROSSED := ss_n40C_1v71 ff_105C_1v71 tt_025C_1v80_rchigh tt_025C_1v80_rclow
CROSSED_BENCHES ?= driver ring phases

crossed: venv netlists
	@for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED); do \
	  signoff sim benches/crossed.toml $$bench --corner $$corner --samples 0 --out build/signoff/crossed-$$bench-$$corner \
	    > build/crossed-$$bench-$$corner.log 2>&1; \
	  grep -q "^bench_cpu_s = " build/signoff/crossed-$$bench-$$corner/spec/$$bench/$$corner/command.log \
	    && echo "$$bench at $$corner: ran" || echo "$$bench at $$corner: no result, see build/crossed-$$bench-$$corner.log"; \
	done; done

# The logic bench alone: every cocotb suite in Icarus around the model
logic: venv
	$(VENV)/bin/python benches/logic.py

# The training trace of one lane at tt, from the logic bench's slice suite
training-plot: venv
	$(VENV)/bin/python benches/logic.py --suite slice
	$(VENV)/bin/python benches/training_plot.py build/logic/training_trace_tt.csv doc/plots/training_trace_tt.png

# Timing margin of lane 0 against its sampling position at tt and ss: the model's scan over every locked code
# on each lane run's own measurements, with the transistor lane's margins at its trained code. The runs default
# to those that make test leaves; BATHTUB_RUN names the commit or run that made them, for the titles.
LANE_RUNS := build/signoff/santilo/spec/lane
BATHTUB_TT ?= $(LANE_RUNS)/$(TT)
BATHTUB_SS ?= $(LANE_RUNS)/ss_105C_1v71
BATHTUB_RUN ?= commit $(shell git rev-parse --short HEAD)

bathtub-plot: venv
	$(VENV)/bin/python benches/bathtub_plot.py --run "$(BATHTUB_RUN)" doc/plots $(BATHTUB_TT) $(BATHTUB_SS)

# Every RTL module as its own top: Verilator lint with every warning, Icarus, and Yosys synthesis through slang
RTL := $(wildcard rtl/*.sv)

logic-lint:
	@for module in $(basename $(notdir $(RTL))); do \
	  verilator --lint-only -Wall --top-module $$module $(RTL) || exit 1; \
	  yosys -q -p "read_slang $(RTL) --top $$module; synth -top $$module" || exit 1; \
	done
	@mkdir -p build
	iverilog -g2012 -o build/logic-lint.vvp $(RTL)

plots: venv
	$(VENV)/bin/python channel/plot.py

# Project tests, then every signoff configuration whole
test: venv netlists
	$(VENV)/bin/python -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
