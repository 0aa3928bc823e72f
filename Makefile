CONFIG  := signoff/artpipe.toml
BUILD   := build
VVP     := $(BUILD)/rtl/artpipe_correct.vvp
MODEL   := $(BUILD)/model/artpipe_model.vvp
SEED    ?= 1

.PHONY: all deps rtl test logic model flow datasheet typ corners crossed late settling-mc mc layout layout-png pex extract clean

all: rtl

# TOOLS
# Every tool but the kit and signoff comes from Debian's packages.
deps:
	@missing=""; \
	for tool in tclsh:tcl iverilog:iverilog ngspice:ngspice magic:magic klayout:klayout netgen:netgen-lvs; do \
	    command -v $${tool%%:*} >/dev/null 2>&1 || missing="$$missing $${tool##*:}"; \
	done; \
	if [ -n "$$missing" ]; then apt-get update && apt-get install -y $$missing; fi
	@echo 'package require tcltest 2.5' | tclsh || { echo "tcltest is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing: it is the sign-off tool this project needs"; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "PDK_ROOT holds no ihp-sg13g2 kit"; exit 1; }

# LOGIC
$(VVP): rtl/artpipe_correct.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# Both compiles name their top, because the model's file holds the file-driven top as well.
$(MODEL): model/artpipe_model.sv rtl/artpipe_correct.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -s artpipe_model -o $@ $^

TB_VVPS := $(BUILD)/rtl/correct_tb.vvp $(BUILD)/rtl/model_tb.vvp $(BUILD)/rtl/reset_tb.vvp

rtl: deps $(VVP) $(MODEL) $(TB_VVPS)

$(BUILD)/rtl/correct_tb.vvp: rtl/artpipe_correct.sv tb/artpipe_correct_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

$(BUILD)/rtl/reset_tb.vvp: rtl/artpipe_correct.sv tb/artpipe_correct_reset_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

$(BUILD)/rtl/model_tb.vvp: model/artpipe_model.sv rtl/artpipe_correct.sv tb/artpipe_model_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -s artpipe_model_tb -o $@ $^

logic: deps $(TB_VVPS)
	tclsh scripts/logic.tcl $(TB_VVPS)

# TESTS
test: deps logic
	tclsh tests/all.tcl

# LAYOUT
# Scripts run in this order because the sampler and the capacitor DAC place the bootstrapped switch.
DRAWN   := artpipe_bootsw artpipe_ota artpipe_negres artpipe_cmfb artpipe_sampler artpipe_capdac
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# The folder is emptied first, because a device cell left from an earlier build is read in place
# of the one a script generates under the same name.
layout: deps
	@rm -rf $(BUILD)/layout
	@mkdir -p $(BUILD)/layout
	@for cell in $(DRAWN); do \
	    test -f layout/$$cell.tcl || { echo "layout/$$cell.tcl is missing"; exit 1; }; \
	    magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl > $(BUILD)/layout/$$cell.log 2>&1 </dev/null || { cat $(BUILD)/layout/$$cell.log; exit 1; }; \
	    test -f $(BUILD)/layout/$$cell.mag || { echo "magic wrote no $(BUILD)/layout/$$cell.mag"; exit 1; }; \
	done

# Picture of the drawn cells for the documents, from the GDS that Magic writes.
layout-png: layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/view.tcl > $(BUILD)/layout/view.log 2>&1 </dev/null
	test -f $(BUILD)/layout/artpipe_view.gds
	$(PYTHON_EXE) scripts/render_layout.py $(BUILD)/layout/artpipe_view.gds doc/artpipe_core_layout.png

# EXTRACTION
# The op-amp's cells are simulated from the project's own extraction, with parallel fingers merged
# into one device each (signoff/artpipe.toml, extracted keys). extract keeps signoff's own
# extraction of every drawn cell, one device a finger, in build/extracted.
PEX_CELLS := artpipe_ota artpipe_negres artpipe_cmfb

pex: layout
	@mkdir -p $(BUILD)/pex
	@for cell in $(PEX_CELLS); do \
	    rm -rf $(BUILD)/pex/$$cell $(BUILD)/pex/$$cell.spice; \
	    PEX_CELL=$$cell magic -dnull -noconsole -rcfile $(MAGICRC) scripts/pex_extract.tcl > $(BUILD)/pex/$$cell.log 2>&1 </dev/null || { cat $(BUILD)/pex/$$cell.log; exit 1; }; \
	    test -f $(BUILD)/pex/$$cell/magic.spice || { echo "magic wrote no netlist for $$cell"; exit 1; }; \
	    tclsh scripts/pex_merge.tcl $$cell $(BUILD)/pex/$$cell/magic.spice spice/$$cell.sp $(BUILD)/pex/$$cell.spice || exit 1; \
	done

extract: layout
	signoff extract signoff/artpipe_core.toml $(DRAWN)

# CONVERTER
# The two converter runs take about an hour each on one core, so they run side by side.
# The table and the open items print whatever signoff's exit, and the target keeps that exit.
typ: rtl pex
	@status=0; \
	signoff sim $(CONFIG) ramp sine --corner tt -j 2 --out $(BUILD)/typ || status=$$?; \
	if [ -f $(BUILD)/typ/spec/table.md ]; then cat $(BUILD)/typ/spec/table.md; \
	else echo "signoff wrote no results table"; [ $$status -ne 0 ] || status=1; fi; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

corners: rtl pex
	signoff run $(CONFIG)
	signoff run signoff/artpipe_core.toml

# Each block's shortest bench once at corners the specification's ranges allow beyond the locked
# three. Device-probe benches run on the schematics, the others on the drawn cells.
CROSSED_BENCHES := opamp_ac opamp_levels comparator clkgen flash bias_startup startup mdac_step

crossed: rtl pex
	tclsh scripts/crossed_config.tcl signoff/artpipe.limits.toml $(CONFIG) $(BUILD)/crossed.toml
	-signoff sim $(BUILD)/crossed.toml $(CROSSED_BENCHES) --samples 0 --out $(BUILD)/crossed
	-signoff sim $(BUILD)/crossed.toml sampler opamp_headroom --samples 0 --schematic --out $(BUILD)/crossed_schematic

# One stage at ss, -40 C with its own comparators and the input 0.1 mV either side of the upper
# comparator's trip in the stage, found by earlier runs of the same bench.
late: rtl pex
	awk '/^# PLANTED FAULTS/ {exit} {print}' $(CONFIG) > $(BUILD)/late.toml
	printf '\n[[bench]]\nname = "late_decision"\ndeck = "benches/late_decision.sp"\n' >> $(BUILD)/late.toml
	signoff sim $(BUILD)/late.toml late_decision --corner ss --at temp=-40 --at trip=0.1268,0.1270 --samples 0 --out $(BUILD)/late

# The drawn stage's settling row over ten mismatch samples at ss, -40 C and 125 C.
settling-mc: layout
	awk '/^# PLANTED FAULTS/ {exit} {print} /^unit = "mV"$$/ {print "samples = 10\ncorners = [\"ss\"]\nreason = \"ten samples at ss, outside CI\"\nat = {temp = [-40, 125]}"}' signoff/artpipe_core.toml > $(BUILD)/settling_mc.toml
	signoff sim $(BUILD)/settling_mc.toml mdac_step --out $(BUILD)/settling_mc

# MODEL, FLOW AND DATASHEET
# The model bench at tt: its block runs, then the model on a fine ramp and a near-Nyquist sine.
model: rtl pex
	signoff sim $(CONFIG) model --corner tt --samples 0 --out $(BUILD)/model_run

flow: deps
	tclsh flow/run_flow.tcl $(BUILD)/flow

# Redraws the datasheet's curves from the records of a sign-off run (default: this folder's CI
# run). The PNG files in doc/ are this target's output and are committed.
RUN ?= $(BUILD)
datasheet: deps
	@command -v gnuplot >/dev/null || { apt-get update && apt-get install -y gnuplot-nox; }
	tclsh scripts/datasheet.tcl $(RUN) $(BUILD)/datasheet doc

mc: rtl pex
	signoff sim $(CONFIG) opamp_ac --corner tt --samples 30 --seed $(SEED) --out $(BUILD)/mc_$(SEED)

clean:
	rm -rf $(BUILD)
