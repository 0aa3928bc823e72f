CONFIG  := signoff/artpipe.toml
BUILD   := build
VVP     := $(BUILD)/rtl/artpipe_correct.vvp
SEED    ?= 1

.PHONY: all deps rtl test logic typ corners mc clean

all: rtl

# TOOLS
# Every tool but the kit and signoff comes from Debian's packages.
deps:
	@missing=""; \
	for tool in tclsh:tcl iverilog:iverilog ngspice:ngspice; do \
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

rtl: deps $(VVP)

$(BUILD)/rtl/correct_tb.vvp: rtl/artpipe_correct.sv tb/artpipe_correct_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

$(BUILD)/rtl/reset_tb.vvp: rtl/artpipe_correct.sv tb/artpipe_correct_reset_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

logic: deps $(BUILD)/rtl/correct_tb.vvp $(BUILD)/rtl/reset_tb.vvp
	tclsh scripts/logic.tcl $(BUILD)/rtl/correct_tb.vvp $(BUILD)/rtl/reset_tb.vvp

# TESTS
test: deps logic
	tclsh tests/all.tcl

# CONVERTER
typ: rtl
	signoff sim $(CONFIG) ramp --corner tt
	signoff sim $(CONFIG) sine --corner tt

corners: rtl
	signoff run $(CONFIG)

mc: rtl
	signoff sim $(CONFIG) opamp_ac --corner tt --samples 30

clean:
	rm -rf $(BUILD)
