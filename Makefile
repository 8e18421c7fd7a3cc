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
comma := ,
space := $(subst ,, )

.PHONY: all rtl logic flow designmap pa crossings mismatch test test-python test-fsm signoff layout layout-gds sweep clean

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

# FSM AROUND THE MODEL
# LOGIC_ARGS can point the bench at another model or parameter folder (--model, --params).
logic:
	tclsh benches/logic.tcl --work build/logic $(LOGIC_ARGS)

# FSM THROUGH THE STOCK FLOW
# Every run starts afresh, because the stock flow does not redo a step when only its
# configuration has changed. MAKEFLAGS is dropped so that no setting of ours reaches it.
FLOW_WORK ?= build/flow

flow:
	@test -n "$(FLOW_HOME)" && test -n "$(PDK_ROOT)" || { echo "make flow: FLOW_HOME and PDK_ROOT must be set" >&2; exit 1; }
	@rm -rf $(FLOW_WORK) && mkdir -p $(FLOW_WORK)
	@cd $(FLOW_WORK) && env -u MAKEFLAGS -u MFLAGS make -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(abspath $(FLOW_WORK)) >flow.log 2>&1 \
	  || { tail -n 40 flow.log >&2; echo "make flow: the flow failed, see $(FLOW_WORK)/flow.log" >&2; exit 1; }
	@$(PYTHON) flow/flow_figures.py $(FLOW_WORK)

# DESIGN MAP
# The driver's power and gate swing come from transistor runs of the built driver chain at the
# map's corner and at every stress corner.
STRESS_CORNERS ?= tt,ss_cold,ff_hot,ff_cold
DRIVER_RUNS = build/designmap/driver/spec/driver
MAP_CORNERS = $(sort $(CORNER) $(subst $(comma), ,$(STRESS_CORNERS)))
M1_WIDTH = $(shell sed -n 's/^XM1 .* w=\([0-9.]*\) .*/\1/p' spice/pa_core.spice)

designmap:
	mkdir -p build/designmap
	$(SIGNOFF) sim benches/crossings.toml driver --corner $(subst $(space),$(comma),$(MAP_CORNERS)) \
	  --out build/designmap/driver >/dev/null
	$(PYTHON) designmap/designmap.py --pout $(POUT) --vdd $(VDD) --qind $(QIND) --corner $(CORNER) --vgb-max $(VGB_MAX) \
	  --stress-corners $(STRESS_CORNERS) --driver-width "$(M1_WIDTH)" \
	  $(foreach c,$(MAP_CORNERS),--driver-run $(c)=$(DRIVER_RUNS)/$(c)/run.log) \
	  --json build/designmap/$(CORNER).json --png doc/plots/designmap_eta_$(CORNER).png

# WHOLE AMPLIFIER FROM ENABLE
pa: rtl
	tclsh scripts/pa.tcl $(CORNER) $(TEMP)

# RANGE CROSSINGS, OUTSIDE CI
crossings: rtl
	$(SIGNOFF) sim benches/crossings.toml pa dac detector_mc comparator \
	  --corner ss_hot_low,ff_hot_low,ss_rc_low,rails_crossed --samples 0 --out build/crossings

# WHOLE AMPLIFIER WITH MISMATCH AT THE RANGE ENDS, OUTSIDE CI
mismatch: rtl
	$(SIGNOFF) sim benches/mismatch.toml whole --corner ss_cold,ff_cold --out build/mismatch

# TESTS AND SIGN-OFF
test: test-python test-fsm signoff

test-python:
	$(PYTHON) -m pytest -q tests

test-fsm: build/rtl/sar_fsm_tb
	vvp -n build/rtl/sar_fsm_tb

# Every configuration runs, and the target fails when any of them fails.
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl layout-gds
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# DRAWN CORE
# layout-gds only draws the core, for CI's signoff run; layout also signs it off and reruns
# the whole amplifier at tt on the extraction beside the schematic.
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout-gds:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pa_core.tcl </dev/null >build/layout/magic.log
	@grep "^pa_core layout" build/layout/magic.log

layout: layout-gds rtl
	$(SIGNOFF) run signoff/pa_core.toml
	tclsh scripts/pa.tcl tt 27 --layout

# NOT BUILT YET
sweep:
	@echo "make $@: not built yet, listed in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
