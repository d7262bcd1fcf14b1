# ledcds: build, typical benches, CI.
#   make          build the sequencer image, run every bench at the typical corner
#   make check    CI: tcltest, the sequencer benches, signoff run of both configurations (whole),
#                 the pending list
#   make plots    the datasheet's curves (docs/*.png) from typical runs; needs gnuplot
SHELL   := /bin/bash
CONFIG  := signoff/ledcds.toml
SCHCONF := signoff/ledcds_sch.toml
BENCHES := sp noise iip3 wake pd loops seq_rtl blk_cg_pair blk_boost blk_aux blk_mirror blk_bias blk_seq
SCHBENCHES := headroom
export TMPDIR := /tmp

.PHONY: all build test typical check plots clean

all: build typical

build: build/seq/ledcds_seq.vvp

# The sequencer as d_cosim loads it (one input and one output vector).
build/seq/ledcds_seq.vvp: rtl/ledcds_seq.sv rtl/ledcds_seq_cosim.sv
	mkdir -p build/seq
	iverilog -g2012 -s ledcds_seq_cosim -o $@ $^

test:
	tclsh tests/all.tcl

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
check: build test
	sh tb/run.sh
	signoff run $(SCHCONF) 2>&1 | tee build/signoff-sch-run.log; test $${PIPESTATUS[0]} -eq 0
	signoff run $(CONFIG) 2>&1 | tee build/signoff-run.log; test $${PIPESTATUS[0]} -eq 0
	tclsh scripts/walltime.tcl build/signoff/ledcds
	@echo "---- signoff/pending (unmet rows and parts not built yet) ----"
	@cat signoff/pending

plots: build
	tclsh scripts/plots.tcl

clean:
	rm -rf build
