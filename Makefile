PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/adamant_wren.toml

POUT ?= 0
VDD ?= 1.0
QIND ?= 10
VGB_MAX ?= 1.2
CORNER ?= tt
TEMP ?= 27

export TMPDIR := /tmp

.PHONY: all rtl designmap pa crossings test test-python test-fsm signoff layout sweep clean

all: rtl

# LOGIC
rtl: build/rtl/sar_fsm_cosim build/rtl/whole_logic

build/rtl/sar_fsm_cosim: rtl/sar_fsm_cosim.sv rtl/sar_fsm.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

build/rtl/whole_logic: benches/whole_logic.sv rtl/sar_fsm_cosim.sv rtl/sar_fsm.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

build/rtl/sar_fsm_tb: rtl/sar_fsm.sv tests/fsm/sar_fsm_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# DESIGN MAP
designmap:
	mkdir -p build/designmap
	$(PYTHON) designmap/designmap.py --pout $(POUT) --vdd $(VDD) --qind $(QIND) --corner $(CORNER) --vgb-max $(VGB_MAX) \
	  --json build/designmap/$(CORNER).json --png doc/plots/designmap_eta_$(CORNER).png

# WHOLE AMPLIFIER FROM ENABLE
pa: rtl
	tclsh scripts/pa.tcl $(CORNER) $(TEMP)

# RANGE CROSSINGS, OUTSIDE CI
crossings: rtl
	$(SIGNOFF) sim benches/crossings.toml pa dac detector_mc comparator \
	  --corner ss_hot_low,ff_hot_low,ss_rc_low,rails_crossed --samples 0 --out build/crossings

# TESTS AND SIGN-OFF
test: test-python test-fsm signoff

test-python:
	$(PYTHON) -m pytest -q tests

test-fsm: build/rtl/sar_fsm_tb
	vvp -n build/rtl/sar_fsm_tb

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

# NOT BUILT YET
layout sweep:
	@echo "make $@: not built yet, listed in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
