# ============================================================================
# Makefile  --  build, run and test dasrefcal
# ============================================================================

PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BUILD      := build

# Every Python of the build, the tests and the command benches is the one of
# the project's virtual environment, first on PATH, so a distribution's
# externally managed python3 is never installed into.
VENV       := $(BUILD)/venv
PYTHON     := $(abspath $(VENV))/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

LEAVES     := dt_pair r_ratio core_mirror in_pair fc_stage trim_dac startup sa_latch cal_switch
LEAF_SPICE := $(LEAVES:%=$(BUILD)/xschem/%.spice)

DRAWN      := dt_pair r_ratio in_pair
DRAWN_GDS  := $(DRAWN:%=$(BUILD)/layout/%.gds)
DRAWN_PNG  := $(DRAWN:%=doc/layout_%.png)

.PHONY: all venv netlists layout plots logic logic-test run crossings test pytest signoff clean

all: venv netlists layout logic

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# ----------------------------------------------------------------------------
# Leaf netlists from xschem
# ----------------------------------------------------------------------------

netlists: $(LEAF_SPICE)

# An empty HOME has no .xschem folder, without which xschem writes no netlist.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) $<
	@test -s $@

# Pictures of two sheets for the datasheet, from the SVG that xschem writes
# headless, in the light colour scheme
SHEET_PNG := doc/schematic_core_mirror.png doc/schematic_fc_stage.png

.PHONY: schematic-plots
schematic-plots: $(SHEET_PNG)

doc/schematic_%.png: xschem/%.sch
	@mkdir -p $(BUILD)/svg $${HOME:-/tmp}/.xschem
	xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set dark_colorscheme 0' --svg --plotfile $(abspath $(BUILD)/svg/$*.svg) $<
	rsvg-convert -b white -w 2000 $(BUILD)/svg/$*.svg | convert - -trim -bordercolor white -border 10 -resize 1400x -strip PNG8:$@

# ----------------------------------------------------------------------------
# Drawn leaves from Magic
# ----------------------------------------------------------------------------

layout: $(DRAWN_GDS)

# One Magic run draws every leaf. Old GDS is removed first because Magic
# stays at its prompt after a script error and then exits cleanly.
$(DRAWN_GDS) &: layout/core.tcl
	@mkdir -p $(BUILD)/layout
	rm -f $(DRAWN_GDS)
	LAYOUT_DIR=$(BUILD)/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null >$(BUILD)/layout/magic.log 2>&1
	@for gds in $(DRAWN_GDS); do test -s $$gds || { cat $(BUILD)/layout/magic.log; exit 1; }; done

plots: $(DRAWN_PNG)

# The klayout module lives in the design machine's own Python.
doc/layout_%.png: $(BUILD)/layout/%.gds scripts/layout_png.py
	$(or $(PYTHON_EXE),python3) scripts/layout_png.py $< $@

# ----------------------------------------------------------------------------
# One whole-circuit run at typical
# ----------------------------------------------------------------------------

run: all
	signoff sim signoff/dasrefcal.toml ramp --corner tt --samples 0 --at tramp=10u
	$(PYTHON) scripts/plot_ramp.py

# ----------------------------------------------------------------------------
# Shortest benches at the supply-temperature crossings, outside CI
# ----------------------------------------------------------------------------

CROSSINGS     := ss_cold_hv,ff_hot_lv
CROSS_BENCHES := loop psrr startup tc ptat ratio offset switch
CROSS_OUT     ?= $(BUILD)/crossings
CORES         ?= 1

crossings: all
	signoff sim sweeps/crossings.toml $(CROSS_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(CORES) --out $(CROSS_OUT)

# ----------------------------------------------------------------------------
# Datasheet plots from signoff sim runs at the locked corners, outside CI
# ----------------------------------------------------------------------------

.PHONY: datasheet-plots

PLOT_CORNERS := tt,ss_cold,ff_hot
PLOT_OUT     ?= $(BUILD)/plots

datasheet-plots: all
	signoff sim signoff/dasrefcal.toml tc --corner $(PLOT_CORNERS) --samples 0 -j $(CORES) --out $(PLOT_OUT)/tc
	signoff sim signoff/dasrefcal.toml psrr --corner $(PLOT_CORNERS) --samples 0 -j $(CORES) --out $(PLOT_OUT)/psrr
	signoff sim signoff/dasrefcal.toml ramp --corner $(PLOT_CORNERS) --samples 0 --at tramp=10u -j $(CORES) --out $(PLOT_OUT)/ramp
	$(PYTHON) scripts/plot_datasheet.py $(PLOT_OUT) --corners $(PLOT_CORNERS)

# ----------------------------------------------------------------------------
# Model records from the model testbench's fits, outside CI
# ----------------------------------------------------------------------------

.PHONY: model-mc model-trim

MODEL_CORNERS := tt,ss_cold,ff_hot
MODEL_OUT     ?= $(BUILD)/model
MODEL_PARTS   ?= 5000

model-mc: all
	signoff sim signoff/dasrefcal.toml model --corner tt --samples 0 -j 1 --out $(MODEL_OUT)/mc
	$(PYTHON) -m model.mc $(MODEL_OUT)/mc/spec/model/tt/model_fit.json --parts $(MODEL_PARTS) --plot doc/vref_hist.png

model-trim: all
	signoff sim signoff/dasrefcal.toml model --corner $(MODEL_CORNERS) --samples 0 -j $(CORES) --out $(MODEL_OUT)/trim
	$(PYTHON) -m model.trim $(MODEL_OUT)/trim/spec/model/*/model_fit.json --plot doc/trim_codes.png

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all pytest logic-test signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# ----------------------------------------------------------------------------
# Calibration logic, synthesised to kit cells
# ----------------------------------------------------------------------------

logic: $(BUILD)/logic/cal_sar.spice

$(BUILD)/logic/cal_sar.spice: rtl/cal_sar.sv scripts/synth_logic.py | venv
	TMPDIR=/tmp $(PYTHON) scripts/synth_logic.py --out $(BUILD)/logic

# Icarus testbench of the RTL around a model of the amplifier and DAC
logic-test: rtl/cal_sar.sv tests/logic/cal_sar_tb.sv
	@mkdir -p $(BUILD)/work/logic
	iverilog -g2012 -Wall -Wno-timescale -o $(BUILD)/work/logic/cal_sar_tb.vvp tests/logic/cal_sar_tb.sv rtl/cal_sar.sv
	vvp -n $(BUILD)/work/logic/cal_sar_tb.vvp

# Stock OpenROAD flow on sky130hd, routed and timed at slow and fast corners
FLOW_OUT ?= $(BUILD)/flow

.PHONY: flow
flow:
	bash flow/cal_sar_flow.sh $(FLOW_OUT)

clean:
	rm -rf $(BUILD)
