# CULDI: build, benches and checks. Run from the project's root.
# Only SIGNOFF PASS from `signoff run` is signed off; see README.
SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := culdi_bias culdi_amp culdi_range culdi_drv
NETLISTS := $(LEAVES:%=build/spice/%.spice)
CONFIG   := signoff/culdi.toml
RANGE    ?= wide
VDD      ?= 1.08
CORNER   ?= slow
TEMP     ?= -40
# signoff sim uses every core it finds unless told; CI machines may have only two.
JOBS     ?= $(shell nproc)

.PHONY: all netlist logic typ corners mc test check clean

all: netlist logic

netlist: $(NETLISTS)

# xschem needs a writable $HOME/.xschem (CI may run with an empty HOME); one netlist at a time.
build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/spice $<
	@test -s $@ || { echo "netlist $@ was not written" >&2; exit 1; }
	@grep -q '^\.subckt $*' $@ || { echo "netlist $@ has no .subckt $*" >&2; exit 1; }

# The aggressor's control logic: Icarus compiles the RTL, Yosys maps it to sg13g2_stdcell and writes SPICE.
logic: build/spice/culdi_agg_ctrl.spice

build/spice/culdi_agg_ctrl.spice: rtl/culdi_agg_ctrl.sv scripts/synth_agg_ctrl.tcl
	@mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/culdi_agg_ctrl.vvp rtl/culdi_agg_ctrl.sv
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -c scripts/synth_agg_ctrl.tcl
	@test -s $@ || { echo "synthesis wrote no $@" >&2; exit 1; }

# The main job: transfer, bandwidth and tracking of one range at the typical corner (schematic).
typ: all
	signoff sim $(CONFIG) transfer ac system --corner tt --samples 0 -j $(JOBS) | tee build/typ.log
	@echo "--- $(RANGE) range, tt:"
	@grep -oE '(gain|lin|bw|track|peak_pct|en)_?$(RANGE)[a-z_]*=[-0-9.e+]+' build/typ.log | sort -u

# The same at every corner of the specification.
corners: all
	signoff sim $(CONFIG) transfer ac system --corner tt,slow_cold,slow_hot,fast_cold --samples 0 -j $(JOBS) | tee build/corners.log
	@echo "--- $(RANGE) range, every corner:"
	@grep -E '^(transfer|ac|system) ' build/corners.log | grep -oE '^[a-z]+ [a-z_]+|(gain|lin|bw|track|en)_$(RANGE)[a-z_]*=[-0-9.e+]+' | paste -sd' ' | sed 's/ \(transfer\|ac\|system\) /\n\1 /g'

# The fixed-seed 40-sample mismatch set; the specification states it at 1.08 V, slow, -40 C (corner slow_cold).
mc: all
	@[ "$(VDD)" = 1.08 ] && [ "$(CORNER)" = slow ] && [ "$(TEMP)" = -40 ] || \
	  { echo "mc: the mismatch set is defined at VDD=1.08 CORNER=slow TEMP=-40 (corner slow_cold) only" >&2; exit 1; }
	signoff sim $(CONFIG) transfer --corner slow_cold --samples 40 -j $(JOBS) | tee build/mc.log

# The measurement scripts' own tests.
test:
	tclsh tests/all.tcl

# All that CI runs: build, tests, the whole sign-off; then the open list. SIGNOFF FAIL (exit 1) fails it.
check: all test
	@status=0; signoff run $(CONFIG) || status=$$?; \
	  echo "--- signoff/pending: what is unmet or not built yet"; cat signoff/pending; exit $$status

clean:
	rm -rf build
