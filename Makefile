# CULDI: build, benches and checks. Run from the project's root.
# Only SIGNOFF PASS from `signoff run` is signed off; see README.
SHELL    := /bin/bash
# A recipe that pipes a run through tee fails when the run fails.
.SHELLFLAGS := -o pipefail -c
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
# Parallel simulations: every core, at most eight. Eight ngspice runs at once slow each other (one clean-clone run of
# `make check` took 107.1 core-minutes with eight against 83.6 with six), but the crossings, the equivalence and the
# model's replay made the sign-off longer, and the wall time (30 minutes on 8 cores) binds (README, CI cost).
JOBS     ?= $(shell n=$$(nproc); [ $$n -gt 8 ] && n=8; echo $$n)

.PHONY: all netlist logic gds merged layout-png typ corners mc crossings table layout test check clean

all: netlist logic gds merged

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

# The main job: transfer, bandwidth and tracking of one range at the typical corner (schematic); the range's
# system bench alone (system_wide or system_fine), so RANGE must name one.
typ: all
	@[ "$(RANGE)" = wide ] || [ "$(RANGE)" = fine ] || { echo "typ: RANGE is wide or fine" >&2; exit 1; }
	signoff sim $(CONFIG) transfer ac system_$(RANGE) --corner tt --samples 0 -j $(JOBS) | tee build/typ.log
	@echo "--- $(RANGE) range, tt:"
	@grep -oE '(gain|lin|bw|track|en)_$(RANGE)[a-z_]*=[-0-9.e+]+|peak_pct(_$(RANGE))?=[-0-9.e+]+|droop_pct=[-0-9.e+]+' build/typ.log | sort -u

# The real-number model (outside CI; model figures): the model bench at one corner into build/model (its fit from
# the blocks in the whole sensor, its staircase and the replay record against the transistors' own runs), then the
# long random-mode records on the model with that run's parameter file (scripts/model_records.tcl: 10 us a range,
# tracking as the system benches define it).
# MODEL_NETLIST= (empty) runs the bench on the extracted core, as CI does; the default is the schematic.
MODEL_CORNER  ?= tt
MODEL_NETLIST ?= --schematic
.PHONY: model
model: netlist
	@mkdir -p build/model
	signoff sim $(CONFIG) model --corner $(MODEL_CORNER) --samples 0 $(MODEL_NETLIST) -j 1 --out build/model/signoff | tee build/model/bench.log
	cp build/model/signoff/spec/model/$(MODEL_CORNER)/culdi_model.params build/model/culdi_model.params
	@mkdir -p build/model/records
	tclsh scripts/model_records.tcl --params build/model/culdi_model.params --dir build/model/records | tee build/model/records.log
	@echo "--- model against the transistors (model bench, corner $(MODEL_CORNER)):"
	@grep -E '^(transfer_err_pct|replay_(wide|fine|err|peak)[a-z_]*|bw_(model|tr)_(wide|fine)_mhz) ' build/model/signoff/spec/model/$(MODEL_CORNER)/command.log
	@echo "--- model figures (real-number model, corner $(MODEL_CORNER), parameters build/model/culdi_model.params):"
	@grep -E '^model_(en|peak_pct|bw|gain|delay|track)_' build/model/records.log

# The same at every corner of the specification.
corners: all
	@[ "$(RANGE)" = wide ] || [ "$(RANGE)" = fine ] || { echo "corners: RANGE is wide or fine" >&2; exit 1; }
	signoff sim $(CONFIG) transfer ac system_$(RANGE) --corner tt,slow_cold,slow_hot,fast_cold --samples 0 -j $(JOBS) | tee build/corners.log
	@echo "--- $(RANGE) range, every corner:"
	@grep -E '^(transfer|ac|system_$(RANGE)) ' build/corners.log | grep -oE '^[a-z_]+ [a-z_]+|(gain|lin|bw|track|en)_$(RANGE)[a-z_]*=[-0-9.e+]+|peak_pct(_$(RANGE))?=[-0-9.e+]+|droop_pct=[-0-9.e+]+' | paste -sd' ' | sed 's/ \(transfer\|ac\|system_$(RANGE)\) /\n\1 /g'

# The fixed-seed 40-sample mismatch set; the specification states it at 1.08 V, slow, -40 C (corner slow_cold).
mc: all
	@[ "$(VDD)" = 1.08 ] && [ "$(CORNER)" = slow ] && [ "$(TEMP)" = -40 ] || \
	  { echo "mc: the mismatch set is defined at VDD=1.08 CORNER=slow TEMP=-40 (corner slow_cold) only" >&2; exit 1; }
	signoff sim $(CONFIG) transfer --corner slow_cold --samples 40 -j $(JOBS) | tee build/mc.log

# The drawn core: each block's Magic Tcl script draws it with the kit's device generators from its netlist's sizes
# and writes build/layout/NAME.gds (and its marker cells) only.
DRAWN    := culdi_amp culdi_range culdi_drv
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
gds: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl build/spice/%.spice
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.magic.log 2>&1 || \
	  { tail -20 build/layout/$*.magic.log >&2; echo "layout: magic failed on $<" >&2; exit 1; }
	@test -s $@ || { echo "layout: $@ was not written" >&2; exit 1; }

# The simulated netlists of the drawn blocks (signoff/culdi.toml): signoff's extraction of each drawn block with each
# set of parallel fingers written as one finger with m = their count (scripts/merge_fingers.tcl; as one device of ng
# fingers the kit's card would give it one finger's fringe capacitance), and for the range stage and the driver the
# inner units of each long rhigh chain as fewer devices graded from its ends (scripts/merge_chains.tcl; the amplifier
# has none, and its netlist passes through). The equiv bench (scripts/equiv.tcl) compares the result's ac response
# with that of the extraction itself at every corner.
MERGED  := culdi_amp culdi_range culdi_drv
FINGERS := culdi_amp culdi_range culdi_drv
merged: $(MERGED:%=build/merged/%.spice)

build/merged/%.spice: build/layout/%.gds build/spice/%.spice scripts/merge_fingers.tcl scripts/merge_chains.tcl
	signoff extract signoff/$*.toml $*
	$(if $(filter $*,$(FINGERS)),tclsh scripts/merge_fingers.tcl --in build/extracted/$*.spice --out build/merged/$*.fingers.spice,\
	  mkdir -p build/merged && cp build/extracted/$*.spice build/merged/$*.fingers.spice)
	tclsh scripts/merge_chains.tcl --in build/merged/$*.fingers.spice --out $@

# Draw the core, check each block's DRC, LVS and block row (kind analog), then rerun the corners on the extracted
# core (signoff extracts the drawn blocks, capacitance only).
layout: all
	for c in $(DRAWN); do signoff run signoff/$$c.toml -j $(JOBS) || exit 1; done
	signoff sim $(CONFIG) transfer ac noise power ledger blocks --corner tt,slow_cold,slow_hot,fast_cold --samples 0 \
	  -j $(JOBS) --out build/layout_corners | tee build/layout_corners.log

# Small PNGs of the drawn blocks for the documents (committed; generated by scripts/layout_png.py with KLayout).
LYP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
layout-png: gds
	for c in $(DRAWN); do klayout -zz -r scripts/layout_png.py -rd gds=build/layout/$$c.gds \
	  -rd png=doc/layout_$$c.png -rd lyp=$(LYP) || exit 1; done

# The crossings of the corners (outside CI, schematic): each block's shortest benches once at six more corners; writes
# doc/crossings.md (generated: what ran, every figure, every failure, and the corner-by-block table).
XCORNERS := x_ss_cold_hv,x_ff_hot_lv,x_ff_wcs_cold,x_ff_wcs_hot,x_ss_bcs_cold,x_ss_bcs_hot
XCMD     := signoff sim corners/crossings.toml transfer ac blocks ledger --schematic --corner $(XCORNERS) --samples 0 -j $(JOBS) --out build/crossings
crossings: all
	@# signoff sim exits non-zero when a row is missed, which the crossings record; crossings.tcl fails on a run that
	@# did not give every figure.
	$(XCMD) | tee build/crossings.log || true
	tclsh scripts/crossings.tcl --log build/crossings.log --runs build/crossings/spec --corners $(XCORNERS) \
	  --command "$(XCMD)" --out doc/crossings.md

# The signed corner-by-block table (outside CI): blocks and ledger at the four corners and the plan's crossing
# (ss, rsil and cap bcs, 125 C); writes doc/corner_table.md (generated by scripts/corner_table.tcl).
TCORNERS := tt,slow_cold,slow_hot,fast_cold,x_ss_bcs_hot
table: all
	signoff sim corners/crossings.toml blocks ledger --schematic --corner $(TCORNERS) --samples 0 -j $(JOBS) --out build/table | tee build/table.log || true
	@{ echo "# Corner-by-block table"; echo; \
	   echo "Generated by \`make table\` (scripts/corner_table.tcl) from the blocks and ledger benches on the schematic"; \
	   echo "netlists; do not edit. Each block is measured in the whole sensor, driven by the block before it and loaded"; \
	   echo "by the one after. Signed changes are against tt; the products against the targets 0.20 and 1.00."; echo; } > doc/corner_table.md
	tclsh scripts/corner_table.tcl --runs build/table/spec --corners $(TCORNERS) >> doc/corner_table.md

# The datasheet (outside CI): doc/datasheet.md's generated tables and its PNGs (doc/ds_*.png), made by
# scripts/datasheet.tcl and scripts/plot_*.gp (gnuplot) from the runs' own folders. DS_SCH: the schematic run of
# transfer, ac, noise, power, ledger, startup, stability (four corners); DS_SYS_SCH: its system_wide and system_fine
# run; DS_MC: the 40 mismatch samples; DS_EXT: an extracted run of every row (the folder of `make check`; its
# figures are printed only while its netlists equal the present build's); DS_C: the datasheet benches' run
# (`make datasheet-runs`). DS_*_RUN name the runs in the tables.
DS_SCH      ?= build/signoff/r4s
DS_SYS_SCH  ?= build/signoff/r4sys
DS_MC       ?= build/signoff/r4mcs
DS_EXT      ?= build/signoff/culdi
DS_C        ?= build/signoff/C_ds
DS_SCH_RUN  ?= S
DS_EXT_RUN  ?= E
DS_C_RUN    ?= C
DS_CORNERS  ?= tt,slow_cold,slow_hot,fast_cold
# The curves (transfer, |H(f)|, a tracking record) from the signed-off run, the extracted core.
DS_PLOT     ?= $(DS_EXT)
DS_PLOT_RUN ?= $(DS_EXT_RUN)
DS_BENCHES  := ds_rangestep ds_overload ds_powerup ds_noise ds_bias
DS          := tclsh scripts/datasheet.tcl
DSB         := build/datasheet

.PHONY: datasheet datasheet-runs

datasheet:
	@mkdir -p $(DSB)
	$(DS) runs --list "$(DS_SCH_RUN) $(DS_SCH) $(DS_SCH_RUN) $(DS_SYS_SCH) $(DS_SCH_RUN) $(DS_MC) $(DS_EXT_RUN) $(DS_EXT) $(DS_C_RUN) $(DS_C)" --out $(DSB)/runs.md
	$(DS) table --sch $(DS_SCH) --sys $(DS_SYS_SCH) --mc $(DS_MC) --ext "$(DS_EXT)" --sch-run $(DS_SCH_RUN) --ext-run $(DS_EXT_RUN) --out $(DSB)/electrical.md
	$(DS) mc --mc $(DS_MC) --run $(DS_SCH_RUN) --out $(DSB)/mismatch.md
	$(DS) mc --mc $(DS_EXT) --run $(DS_EXT_RUN) --current 1 --out $(DSB)/mismatch_ext.md
	$(DS) levels --sch $(DS_SCH) --run $(DS_SCH_RUN) --out $(DSB)/levels.md
	$(DS) stated --dir $(DS_C) --run $(DS_C_RUN) --out $(DSB)/stated.md
	$(DS) plotdata --sch $(DS_PLOT) --sys $(DS_PLOT) --noise $(DS_C) --out $(DSB)
	for r in wide fine; do \
	  gnuplot -e "dir='$(DSB)'; out='doc'; range='$$r'; kind='extracted'; run='$(DS_PLOT_RUN)'" scripts/plot_transfer.gp || exit 1; \
	  gnuplot -e "dir='$(DSB)'; out='doc'; range='$$r'; kind='extracted'; run='$(DS_PLOT_RUN)'" scripts/plot_ac.gp || exit 1; done
	gnuplot -e "dir='$(DSB)'; out='doc'; kind='extracted'; run='$(DS_PLOT_RUN)'" scripts/plot_track.gp
	gnuplot -e "dir='$(DSB)'; out='doc'; run='$(DS_C_RUN)'" scripts/plot_noise.gp
	for p in runs levels electrical mismatch mismatch_ext stated; do $(DS) fill --doc doc/datasheet.md --part $$p --from $(DSB)/$$p.md || exit 1; done

# The datasheet benches (corners/datasheet.toml, outside CI) on the schematic at every corner: run C.
datasheet-runs: netlist
	signoff sim corners/datasheet.toml $(DS_BENCHES) --corner $(DS_CORNERS) --schematic --samples 0 -j 2 --out $(DS_C) | tee build/datasheet_runs.log

# The stock OpenROAD flow on the aggressor logic (flow/run.tcl through signoff: ORFS to routing and its KLayout DRC
# in build/flow/spec, then the slow and fast corners timed with a 5 % derate). About 70 s on two cores.
.PHONY: flow
flow:
	@mkdir -p build
	signoff sim $(CONFIG) flow -j 2 --out build/flow | tee build/flow.log

# The measurement scripts' own tests.
test:
	tclsh tests/all.tcl

# All that CI runs: build, tests, the whole sign-off; then the open list. SIGNOFF FAIL (exit 1) fails it.
check: all test
	@status=0; for c in $(DRAWN); do signoff run signoff/$$c.toml -j $(JOBS) || status=1; done; \
	  signoff run $(CONFIG) -j $(JOBS) || status=$$?; \
	  echo "--- signoff/pending: what is unmet or not built yet"; cat signoff/pending; exit $$status

clean:
	rm -rf build
