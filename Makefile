PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist layout test calibrate crossings records-model thd-records yield model-crossings curves common-mode flow clean

all: netlist

netlist: $(NETLISTS) build/netlist/lift_biquad_schematic.spice

# the core's schematic under its own name, for benches that probe its devices while the channel
# simulates the drawn core
build/netlist/lift_biquad_schematic.spice: spice/lift_biquad.spice
	@mkdir -p $(@D)
	sed -e 's/^\.subckt lift_biquad /.subckt lift_biquad_schematic /' -e 's/^\.ends lift_biquad$$/.ends lift_biquad_schematic/' $< > $@
	@grep -q '^\.subckt lift_biquad_schematic ' $@ && grep -q '^\.ends lift_biquad_schematic$$' $@

# xschem fails now and then where HOME has no .xschem, so make it first
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*\b' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

-include rtl/rtl.mk
-include layout/layout.mk

# lift_biquad drawn in Magic, its LVS netlist and its picture
layout: $(LAYOUT_GDS) build/netlist/lift_biquad.spice doc/lift_biquad_layout.png

test: netlist cosim-model
	sh scripts/logic_bench.sh
	python3 -m pytest -q tests

CAL_RUN := build/signoff/lift.sim.calibration/spec/calibration/typ

# the whole channel calibrating at the typical corner, with a plot of vout and the votes
calibrate: netlist cosim-model
	signoff sim signoff/lift.toml calibration --corner typ
	python3 scripts/plot_calibration.py $(CAL_RUN) doc/calibration_typ.png

# lift_control through the stock OpenROAD flow into build/flow, with its violations and slack
flow:
	python3 scripts/flow.py

CROSSINGS := build/crossings
CROSSING_JOBS ?= 2
# one or more crossings by name, with commas, to run a part of the set; the report then goes to build/crossings
CROSSING_ONLY ?=
CROSSINGS_DOC := $(if $(CROSSING_ONLY),$(CROSSINGS)/crossings.md,doc/crossings.md)
CROSSING_NAMES = $$(python3 scripts/crossings.py corners $(1) $(CROSSING_ONLY))

# the box's crossings outside CI, drawn core extracted; doc/crossings.md is written from the logs
crossings: netlist cosim-model $(LAYOUT_GDS)
	@mkdir -p $(CROSSINGS)
	python3 scripts/crossings.py config > $(CROSSINGS)/crossings.toml
	-signoff sim $(CROSSINGS)/crossings.toml tuning -j $(CROSSING_JOBS) --out $(CROSSINGS)/tuning \
		--corner $(call CROSSING_NAMES,tuning) > $(CROSSINGS)/tuning.log 2>&1
	-signoff sim $(CROSSINGS)/crossings.toml stability comparator dac headroom input taps -j $(CROSSING_JOBS) \
		--out $(CROSSINGS)/blocks --corner $(call CROSSING_NAMES,blocks) > $(CROSSINGS)/blocks.log 2>&1
	-if [ -n "$(call CROSSING_NAMES,calibration)" ]; then \
		signoff sim $(CROSSINGS)/crossings.toml calibration -j $(CROSSING_JOBS) --out $(CROSSINGS)/calibration \
		--corner $(call CROSSING_NAMES,calibration); else echo "no calibration crossing"; fi \
		> $(CROSSINGS)/calibration.log 2>&1
	python3 scripts/crossings.py report $(if $(CROSSING_ONLY),--only $(CROSSING_ONLY)) \
		"make crossings$(if $(CROSSING_ONLY), CROSSING_ONLY=$(CROSSING_ONLY))" $(CROSSINGS)/tuning.log \
		$(CROSSINGS)/blocks.log $(CROSSINGS)/calibration.log > $(CROSSINGS_DOC)

RECORDS := build/records
RECORD_JOBS ?= 2
MODEL_RUNS := build/signoff/lift.sim.model/spec/model
# model_short runs the ten crossings where the calibration bench runs or the X path has the least room
MODEL_CROSSINGS ?= model

# the long records of the model, outside CI; each writes doc/records/NAME.md and a PNG in doc/, failures
# included, and a failed run leaves its record to say so
records-model: netlist cosim-model $(LAYOUT_GDS)
	@mkdir -p $(RECORDS)
	-signoff sim signoff/lift.toml model --corner typ,slow,fast -j $(RECORD_JOBS) > $(RECORDS)/model.log 2>&1

thd-records: records-model
	-signoff sim signoff/lift.toml thd --corner typ,slow,fast -j $(RECORD_JOBS) > $(RECORDS)/thd.log 2>&1
	python3 scripts/records.py thd --command "make thd-records" --runs $(MODEL_RUNS) --log $(RECORDS)/thd.log \
		--doc doc/records/thd.md --png doc/thd_records.png

SAMPLE_RUNS := build/signoff/lift.sim.calibration_mismatch/spec/calibration_mismatch

# the model's draws beside the transistors' mismatch samples at typ, about 15 core-minutes a sample
yield: records-model
	-signoff sim signoff/lift.toml calibration_mismatch --corner typ -j $(RECORD_JOBS) > $(RECORDS)/samples.log 2>&1
	python3 scripts/records.py yield --command "make yield" --runs $(MODEL_RUNS) --samples $(SAMPLE_RUNS) \
		--doc doc/records/yield.md --png doc/yield.png

model-crossings: netlist cosim-model $(LAYOUT_GDS)
	@mkdir -p $(CROSSINGS)
	python3 scripts/crossings.py config > $(CROSSINGS)/crossings.toml
	rm -rf $(CROSSINGS)/model
	-signoff sim $(CROSSINGS)/crossings.toml model -j $(RECORD_JOBS) --out $(CROSSINGS)/model \
		--corner $$(python3 scripts/crossings.py corners $(MODEL_CROSSINGS)) > $(CROSSINGS)/model.log 2>&1
	python3 scripts/records.py crossings --command "make model-crossings MODEL_CROSSINGS=$(MODEL_CROSSINGS)" \
		--runs $(CROSSINGS)/model/spec/model \
		--log $(CROSSINGS)/model.log --transistors doc/crossings.md --doc doc/records/model_crossings.md \
		--png doc/model_crossings.png

TUNING_RUN := build/signoff/lift.sim.tuning/spec/tuning

# the response at several codes and f0 against code at each corner, drawn core extracted
curves: netlist cosim-model layout
	signoff sim signoff/lift.toml tuning --corner typ,slow,fast -j 2
	@mkdir -p doc/records
	python3 scripts/plot_curves.py $(TUNING_RUN) doc/response_typ.png doc/f0_code.png > build/f0_code.md
	{ echo "Generated by \`make curves\` (scripts/plot_curves.py); f0 by AC, done high, drawn core extracted."; \
	  echo; cat build/f0_code.md; } > doc/records/f0_code.md

COMMON_MODE_RUN := build/signoff/lift.sim.common_mode/spec/common_mode

# vin's common mode moved about VDD/2 at each corner; about 12 minutes a corner
common-mode: netlist cosim-model layout
	-signoff sim signoff/lift.toml common_mode --corner typ,slow,fast,slow_hot,fast_cold -j 2
	@mkdir -p doc/records
	python3 scripts/common_mode.py record $(COMMON_MODE_RUN) "make common-mode" > doc/records/common_mode.md

clean:
	rm -rf build
