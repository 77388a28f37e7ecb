PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME
SIGNOFF ?= signoff
LOGIC = build/logic/soave_logic.vvp
LOGIC_SOURCES = rtl/soave_encoder.sv rtl/soave_calibration.sv rtl/soave_logic.sv sim/soave_logic_cosim.sv
JOBS ?= 8

.PHONY: all build logic encoder top unit test signoff noise-sweep layout extracted crossings crossings-full flow model-linearity model-yield model-yield-calibrated calibration-mismatch latch-offset-groups clock-delay datasheet-plots clean

all: build signoff

build: logic top layout extracted

logic: $(LOGIC)

encoder: logic

$(LOGIC): $(LOGIC_SOURCES)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s soave_logic_cosim -o $@ $^

top: cells/soave.spice

cells/soave.spice: scripts/make_top.py
	$(PYTHON) scripts/make_top.py

unit:
	$(PYTHON) -m pytest -q tests

# CPU time of each whole signoff run, its children's included, beside the minutes of every bench's runs
TIMED = /usr/bin/time -f "%C: %U s user, %S s system, %e s wall"

signoff: build
	$(TIMED) $(SIGNOFF) run signoff/soave_preamp.toml
	$(TIMED) $(SIGNOFF) run signoff/soave.toml
	$(PYTHON) scripts/bench_minutes.py build/signoff/soave_preamp build/signoff/soave

test: build unit signoff

noise-sweep:
	$(PYTHON) scripts/noise_sweep.py

layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/soave_preamp.tcl </dev/null

# the drawn core as signoff extracts it, its parallel fingers joined for the macro's transient benches
extracted: layout
	$(SIGNOFF) extract signoff/soave_preamp.toml soave_preamp
	$(PYTHON) scripts/merge_parallel.py build/extracted/soave_preamp.spice build/extracted/soave_preamp_merged.spice

crossings: build
	$(PYTHON) scripts/crossings.py -j $(JOBS)

crossings-full: build
	$(PYTHON) scripts/crossings.py --full -j $(JOBS)

flow:
	$(PYTHON) scripts/flow.py build/flow

model-linearity: build
	$(PYTHON) scripts/model_runs.py linearity -j $(JOBS)

model-yield: build
	$(PYTHON) scripts/model_runs.py yield -j $(JOBS)

model-yield-calibrated: build
	$(PYTHON) scripts/model_runs.py yield --residuals build/calibration/mismatch -j $(JOBS)

calibration-mismatch: build
	$(PYTHON) scripts/calibration_runs.py -j $(JOBS)

# at most 4 ngspice runs at once, whatever JOBS says
latch-offset-groups:
	$(PYTHON) scripts/latch_offset_groups.py -j 4

# the clock cell with the latch row as its load at five corners in turn, for the record at the head of the deck
clock-delay:
	for corner in tt ss_cold ff_hot ff_cold ss_hot; do $(PYTHON) -m soave.kit benches/blocks/clock_delay.cir $$corner || exit 1; done

datasheet-plots:
	$(PYTHON) scripts/plot_datasheet.py

clean:
	rm -rf build
