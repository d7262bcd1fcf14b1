# ledcds: build, typical benches, CI.
#   make          build the sequencer image, run every bench at the typical corner
#   make check    CI: tcltest, the sequencer benches, the layouts, signoff run of each drawn
#                 block's analog configuration and of the core's (ledcds_core: the five blocks as
#                 one layout with its LEF), of the schematic configuration and of the whole
#                 (ledcds), the pending list
#   make plots    the datasheet's curves (docs/*.png) from typical runs; needs gnuplot
#   make crossings  block benches, sp, noise and headroom at the range crossings (outside CI),
#                 recorded in docs/crossings.md
#   make cds-record  IIP3 with and without the CDS bias and the stage that limits it, at tt on the
#                 extracted core, each case in a copy under $(CDS_WORK) (outside CI); docs/cds.md
#   make layout   each drawn block, layout/<block>.tcl (Magic), into build/layout/<block>.gds, then
#                 the core (layout/ledcds_core.tcl) from them, with its LEF abstract; each block's
#                 extraction with its fingers joined (build/merged/<block>.spice), which the whole
#                 circuit's configuration simulates
#   make layout-png   docs/layout_<block>.png from each block's GDS (KLayout's module)
#   make iip3-sweep  IIP3 of the Verilog-A model against frequency (3.1-7 GHz; tt, ss_hot,
#                 ff_cold), recorded in runs/iip3_sweep.md and .csv (outside CI)
#   make blocker  the model's gain and NF estimate for 4 and 6.5 GHz tones beside a 5.5 GHz
#                 blocker (tt), recorded in runs/blocker.md and .csv (outside CI)
#   make blocker-tr  the same blocker on the transistors at tt, 4 GHz wanted tone, blockers of
#                 -20, -15, -10 and -5 dBm, recorded in runs/blocker_tr.md (outside CI)
#   make plots-model  docs/iip3_sweep.png and docs/blocker.png from the records in runs/
#   make wake-hold  wake-up against the sequencer's hold on the whole circuit, the four blocks
#                 extracted: tt at hold 0, 7, 8, 9, 15, ss_cold at 7 and 9, the cold crossings
#                 at 7 (outside CI, ~15 min on 4 cores), recorded in runs/wake_hold.md with its
#                 command (scripts/record.tcl)
#   make design-points  the design points of records/points/ on the fitted model and on the
#                 transistors (schematic), at ss_hot and ff_hot, into runs/design_points.md
#                 (outside CI)
#   make path-budget  what the CG path and the aux path deliver into s at 3.1, 5 and 7 GHz and the
#                 capacitance at x by block, from the model bench's fits of the last
#                 `signoff run signoff/ledcds.toml` (build/signoff/ledcds), into runs/path_budget.md
#   make flow     the sequencer through the stock OpenROAD flow into build/flow/ (the seq_flow
#                 bench's figures), and docs/flow_seq.png of the routed layout
SHELL   := /bin/bash
CONFIG  := signoff/ledcds.toml
# the analog configurations of the drawn blocks (signoff/lna_<block>.toml)
ANALOG  := $(wildcard signoff/lna_*.toml)
# the core assembled from the drawn blocks (layout/ledcds_core.tcl): DRC, LVS, LEF and one row
CORECONF := signoff/ledcds_core.toml
BLOCKS  := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
# the drawn leaf blocks (the core, ledcds_core, is made from them)
LEAVES  := $(filter lna_%,$(BLOCKS))
# the leaves simulated from their extraction with joined fingers (lna_bias from Magic's own, so
# that its layout faults reach the rows: signoff/ledcds.toml)
MERGED  := $(filter-out lna_bias,$(LEAVES))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
SCHCONF := signoff/ledcds_sch.toml
BENCHES := sp noise iip3 wake pd loops model seq_rtl blk_cg_pair blk_boost blk_aux blk_mirror blk_bias blk_seq
SCHBENCHES := headroom
export TMPDIR := /tmp

.PHONY: all build test typical check plots layout layout-png crossings flow wake-hold iip3-sweep blocker blocker-tr plots-model cds-record design-points path-budget clean

all: build layout typical

build: build/seq/ledcds_seq.vvp build/model/ledcds.osdi

# The Verilog-A model, compiled by OpenVAF (the model bench makes it too when it is missing).
build/model/ledcds.osdi: model/ledcds.va
	mkdir -p build/model
	openvaf $< -o $@

# The sequencer as d_cosim loads it (one input and one output vector).
build/seq/ledcds_seq.vvp: rtl/ledcds_seq.sv rtl/ledcds_seq_cosim.sv
	mkdir -p build/seq
	iverilog -g2012 -s ledcds_seq_cosim -o $@ $^

test:
	tclsh tests/all.tcl

# Each drawn block: Magic runs its script in batch (no stale GDS survives a failed run), then
# the resistor layers that Magic leaves out of IHP's GDS are added (scripts/gds_fixup.py).
# Magic's Tcl stops at start-up when HOME is unset: it then gets build/ as HOME.
layout: $(BLOCKS:%=build/layout/%.gds) $(MERGED:%=build/merged/%.spice)

# The core (layout/ledcds_core.tcl) places the drawn leaf blocks from their GDS and writes its own
# GDS and LEF abstract (build/layout/ledcds_core.lef): it is made after them.
build/layout/ledcds_core.gds: $(LEAVES:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl scripts/layout_util.tcl scripts/gds_fixup.py
	@mkdir -p build/layout
	@rm -f $@
	HOME="$${HOME:-$(CURDIR)/build}" magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 \
	  || { tail -n 20 build/layout/$*.log; exit 1; }
	@test -s $@ || { grep -i -B2 -A5 error build/layout/$*.log; echo "no $@ written"; exit 1; }
	@grep '^$*:' build/layout/$*.log || true
	$(PYTHON_EXE) scripts/gds_fixup.py $@

# Each gain stage's netlist for the whole circuit's simulations (signoff/ledcds.toml, extracted = ...):
# Magic's extraction as signoff makes it (`signoff extract` with the block's own configuration,
# into build/extracted/), its parallel fingers joined into m-fold instances by
# scripts/merge_fingers.tcl (lna_aux's 183 transistor instances as 11): the same circuit, and the
# same mismatch distribution, at a fifth of the CPU time (docs/review.md, R30).
build/merged/%.spice: build/layout/%.gds signoff/%.toml scripts/merge_fingers.tcl scripts/spicefile.tcl
	@mkdir -p build/merged
	signoff extract signoff/$*.toml $* > build/merged/$*.extract.log 2>&1 \
	  || { tail -n 20 build/merged/$*.extract.log; exit 1; }
	tclsh scripts/merge_fingers.tcl build/extracted/$*.spice $@

layout-png: $(BLOCKS:%=docs/layout_%.png)

docs/layout_%.png: build/layout/%.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# Every bench once at tt (no mismatch samples), with its wall time.
typical: build
	@for b in $(BENCHES); do \
	  t0=$$(date +%s.%N); \
	  signoff sim $(CONFIG) $$b --corner tt --samples 0 | head -n 1; \
	  printf '    %s: %.1f s wall\n' $$b $$(echo "$$(date +%s.%N) - $$t0" | bc); \
	done
	@for b in $(SCHBENCHES); do \
	  signoff sim $(SCHCONF) $$b --corner tt | head -n 1; \
	done

# CI. signoff's verdict is its last line; only SIGNOFF PASS is signed off, and OPEN means that
# everything failed is on signoff/pending. FAIL or ERROR fails the check. The schematic
# configuration (DC figures of the devices inside the blocks) is small and runs first.
check: build test layout
	sh tb/run.sh
	signoff run $(SCHCONF) 2>&1 | tee build/signoff-sch-run.log; test $${PIPESTATUS[0]} -eq 0
	@for c in $(ANALOG) $(CORECONF); do \
	  echo "signoff run $$c"; \
	  signoff run $$c 2>&1 | tee build/signoff-run-$$(basename $$c .toml).log; \
	  test $${PIPESTATUS[0]} -eq 0 || exit 1; \
	done
	signoff run $(CONFIG) 2>&1 | tee build/signoff-run.log; test $${PIPESTATUS[0]} -eq 0
	tclsh scripts/walltime.tcl build/signoff/ledcds
	@echo "---- signoff/pending (unmet rows and parts not built yet) ----"
	@cat signoff/pending

# The range crossings (design review R10): every block bench, sp and noise, and the headroom deck,
# at the corners of crossings/corners.toml and at ss_cold; the table goes to docs/crossings.md.
crossings: build layout
	tclsh scripts/crossings.tcl docs/crossings.md \
	  crossings/ledcds.toml:blk_cg_pair,blk_boost,blk_aux,blk_mirror,blk_bias,sp,noise \
	  crossings/ledcds_sch.toml:headroom

flow:
	tclsh scripts/seq_flow.tcl
	$(PYTHON_EXE) scripts/layout_png.py build/flow/results/ihp-sg13g2/ledcds_seq/base/6_final.gds docs/flow_seq.png

# The CDS record (design review R17): IIP3 at tt with the design's CDS bias and with the patches of
# records/cds/ (M1p and M3p at their NMOS partners' gm/Id), each applied to a temporary copy of
# the project under CDS_WORK, and the stage that limits IIP3; written to docs/cds.md.
CDS_WORK ?= /tmp/cds_record
cds-record:
	tclsh scripts/cds_record.tcl docs/cds.md -work $(CDS_WORK)

# Design points (design review R37): each patch of records/points/ applied to a temporary copy
# under POINTS_WORK, the model fitted from its block runs and the transistors' rows' benches, on
# the schematic at ss_hot and ff_hot; written to runs/design_points.md.
POINTS_WORK ?= /tmp/design_points
design-points: build
	tclsh scripts/design_points.tcl runs/design_points.md -work $(POINTS_WORK)

path-budget:
	tclsh scripts/record.tcl runs/path_budget.md "The CG path and the aux path into s, and the capacitance at x, from the model bench's block fits" \
	  tclsh scripts/path_budget.tcl build/signoff/ledcds

plots: build layout
	tclsh scripts/plots.tcl

clean:
	rm -rf build

# Wake-up against hold (design review R7, R28, R35), outside CI: records/wake_hold.toml adds the
# bench and the crossings' corners. tt at hold 0, 7, 8, 9, 15; ss_cold at the legal range's ends
# (7, 9); the cold crossings at the lower end (7).
WAKE_CMD = for r in "tt 0,7,8,9,15" "ss_cold 7,9" "ss_bcs_cold 7" "ff_wcs_cold 7" "sf_cold 7" "fs_cold 7"; do \
	  set -- $$r; signoff sim records/wake_hold.toml wake_hold --corner $$1 --at seq_hold=$$2 -j 4 --out build/wake_hold/$$1 || echo "signoff sim failed at $$1"; done; \
	  for f in build/wake_hold/*/spec/wake_hold/*/post.log; do echo "$$f:"; cat "$$f"; done
wake-hold: build layout
	tclsh scripts/record.tcl runs/wake_hold.md "Wake-up against the sequencer's hold, whole circuit, the five blocks extracted" \
	  sh -c '$(WAKE_CMD)'

# Long records on the Verilog-A model (outside CI), each fitted first by the model bench.
iip3-sweep: build layout
	tclsh scripts/record.tcl runs/iip3_sweep.md "IIP3 of the Verilog-A model against frequency" \
	  tclsh scripts/model_runs.tcl iip3-sweep -corners "tt ss_hot ff_cold" -csv runs/iip3_sweep.csv

blocker: build layout
	tclsh scripts/record.tcl runs/blocker.md "A 5.5 GHz WLAN blocker against 4 and 6.5 GHz wanted tones, Verilog-A model, tt" \
	  tclsh scripts/model_runs.tcl blocker -corner tt -csv runs/blocker.csv

# The same blocker on the transistors (the five blocks extracted), at tt: the 4 GHz wanted tone
# with no blocker (p_b = -200 dBm) and beside blockers of -20, -15, -10 and -5 dBm.
blocker-tr: build layout
	tclsh scripts/record.tcl runs/blocker_tr.md "A 5.5 GHz WLAN blocker against a 4 GHz wanted tone, transistors (the five blocks extracted), tt" \
	  signoff sim records/blocker_tr.toml blocker_tr --corner tt --at p_b=-200,-20,-15,-10,-5 -j 5 --out build/blocker_tr

plots-model:
	tclsh scripts/plots_model.tcl
