# Kaipix: one Makefile for the designers' targets (specification, "Designers use it through make targets").
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
LEAVES := kp_front kp_sample kp_comp kp_mem kp_colbit
SCH := $(LEAVES:%=xschem/%.sch)

.PHONY: netlists netlists-build
# Export every leaf schematic to netlist/ (committed) ...
netlists: netlists-build
	cp build/netlists/*.spice netlist/
# ... or only to build/netlists, where signoff's [[rebuilt]] compares them with the committed ones.
netlists-build: $(SCH)
	@rm -rf build/netlists; mkdir -p build/netlists
	@for s in $(SCH); do scripts/export_netlist.sh $$s build/netlists || exit 1; done

# --- Sequencer images for the decks' d_cosim (Icarus) -----------------------------------------
# build/logic/kp_seq_cN_iM.vvp: N convert codes, M integrate cycles (one image for each window).
SEQ_IMAGES := c4096_i250 c32_i250 c160_i20 c512_i20 c64_i20 c256_i20
SEQ_VVP := $(SEQ_IMAGES:%=build/logic/kp_seq_%.vvp)
.PHONY: seq
seq: $(SEQ_VVP)
build/logic/kp_seq_%.vvp: logic/kp_seq.sv logic/kp_seq_cosim.sv
	@mkdir -p build/logic
	n=$$(echo $* | sed 's/c\([0-9]*\)_i\([0-9]*\)/\1/'); i=$$(echo $* | sed 's/c\([0-9]*\)_i\([0-9]*\)/\2/'); \
	iverilog -g2012 -P kp_seq_cosim.N_CONV=$$n -P kp_seq_cosim.N_INT=$$i -s kp_seq_cosim -o $@ \
	  logic/kp_seq.sv logic/kp_seq_cosim.sv

# --- Designers' targets (specification, "Designers use it through make targets") --------------
CONFIG := signoff/kaipix.toml
VIN ?= 0.35
SEEDS ?= 30
VDD ?= 1.6
JOBS ?= $(shell nproc)
.PHONY: typ corners mc test layout model logic datasheet

# The whole pixel and column with kp_seq at typical: prints the latched code and the ideal.
typ: netlists seq
	signoff sim $(CONFIG) typ --corner tt --at vin=$(VIN) --out build/typ | tee build/typ.log
	@grep -o 'code=[0-9.e+-]*\|ideal=[0-9.e+-]*' build/typ.log | tr '\n' ' '; echo

# The same at the five corners of the specification.
corners: netlists seq
	signoff sim $(CONFIG) typ --corner tt,ss,ff,sf,fs --at vin=$(VIN) -j $(JOBS) --out build/corners

# The same over SEEDS fixed-seed mismatch samples at typical, at supply VDD.
mc: netlists seq
	signoff sim $(CONFIG) typ --corner tt --samples $(SEEDS) --at vdd=$(VDD) --at vin=$(VIN) -j $(JOBS) --out build/mc

# The README's test command: every check of the sign-off, then the pending list.
test: netlists-build seq
	@echo "--- signoff/pending (open items, printed and still run):"; cat signoff/pending
	signoff run $(CONFIG) -j $(JOBS)

layout model logic datasheet:
	@echo "make $@: not built yet (signoff/pending lists it; see docs/review.md)" >&2; exit 2

# The leaf schematics are drawn by scripts (xschem text, labels on pin points): remake them.
.PHONY: schematics
schematics:
	python3 xschem/gen/kp_front_sample.py xschem
	python3 xschem/gen/kp_comp.py xschem
	python3 xschem/gen/kp_mem.py xschem
	python3 xschem/gen/kp_colbit.py xschem
