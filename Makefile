# Kaipix designers' targets, the test command and the builds they need.
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
LEAVES := kp_front kp_sample kp_comp kp_mem kp_colbit
SCH := $(LEAVES:%=xschem/%.sch)

.PHONY: netlists netlists-build
# Export every leaf schematic to netlist/ (committed) ...
netlists: netlists-build
	@cp build/netlists/*.spice netlist/
# ... or only to build/netlists, where signoff's [[rebuilt]] compares them with the committed ones.
netlists-build: $(SCH)
	@rm -rf build/netlists; mkdir -p build/netlists
	@for s in $(SCH); do scripts/export_netlist.sh $$s build/netlists || exit 1; done

# sequencer images and the decks' sequences
# build/logic/kp_seq_cN_iM.vvp: kp_seq with N convert codes and M integrate cycles (Icarus).
# build/logic/kp_seq_cN_iM_bB.vec: its outputs over one frame from code B, for d_source in a deck.
SEQ_IMAGES := c4096_i250 c32_i250 c160_i20 c512_i20 c64_i20 c128_i250 c128_i20 c32_i20 c160_i250
SEQ_FRAMES := c4096_i250_b0 c32_i250_b4064 c160_i20_b3181 c512_i20_b1794 c160_i20_b1968 c128_i250_b190
SEQ_VVP := $(SEQ_IMAGES:%=build/logic/kp_seq_%.vvp)
SEQ_VEC := $(SEQ_FRAMES:%=build/logic/kp_seq_%.vec)
.PHONY: seq
seq: $(SEQ_VVP) $(SEQ_VEC)
build/logic/kp_seq_%.vvp: logic/kp_seq.sv logic/kp_seq_cosim.sv
	@mkdir -p build/logic; echo "iverilog: kp_seq_$*.vvp"
	@n=$$(echo $* | sed 's/c\([0-9]*\)_i\([0-9]*\)/\1/'); i=$$(echo $* | sed 's/c\([0-9]*\)_i\([0-9]*\)/\2/'); \
	iverilog -g2012 -P kp_seq_cosim.N_CONV=$$n -P kp_seq_cosim.N_INT=$$i -s kp_seq_cosim -o $@ \
	  logic/kp_seq.sv logic/kp_seq_cosim.sv
.SECONDEXPANSION:
build/logic/kp_seq_%.vec: build/logic/kp_seq_$$(word 1,$$(subst _b, ,$$*)).vvp
	@echo "vvp: kp_seq_$*.vec"; vvp -n $< +base0=$(word 2,$(subst _b, ,$*)) +vec=$@ > /dev/null

# The measurement scripts' own tests: the write-pulse bookkeeping and the loop margin.
.PHONY: checks
checks: seq
	python3 tests/test_frame_meas.py
	python3 tests/test_loop_margin.py
	python3 tests/test_model_meas.py

# designers' targets
CONFIG := signoff/kaipix.toml
VIN ?= 0.35
SEEDS ?= 30
VDD ?= 1.6
JOBS ?= $(shell nproc)
.PHONY: typ corners mc test layout layout-draw model logic datasheet

# The whole pixel (the drawn core, extracted) and column with kp_seq at typical, all 4096 codes,
# at VIN volts of swing from reset: one ngspice run of about 25 minutes on one core. Ends with one
# line: the word read, the ideal code and their difference.
typ: netlists seq layout-draw
	@echo "make typ: one whole-ramp frame at tt (drawn pixel core extracted, column, kp_seq), VIN = $(VIN) V;" \
	  "one ngspice run of about 25 minutes from $$(date +%H:%M); the log is build/typ.log"
	@signoff sim $(CONFIG) typ --corner tt --at vin=$(VIN) --out build/typ > build/typ.log 2>&1; \
	  line=$$(grep -m1 '^typ tt.*: ' build/typ.log) || { tail -n 20 build/typ.log; echo "make typ: the run printed no figures" >&2; exit 1; }; \
	  grep '^row ' build/typ.log; \
	  field() { echo "$$line" | tr ',' '\n' | sed -n "s/^ *$$1=//p"; }; \
	  echo "make typ: code $$(field code), ideal $$(field ideal), difference $$(field code_err_lsb) LSB (read_ok $$(field read_ok))"

# The same at the five corners.
corners: netlists seq layout-draw
	signoff sim $(CONFIG) typ --corner tt,ss,ff,sf,fs --at vin=$(VIN) -j $(JOBS) --out build/corners

# The whole chain over SEEDS fixed-seed mismatch samples at typical, at supply VDD: the FPN bench's
# 256-code window around midscale (typ itself draws no mismatch).
mc: netlists seq layout-draw
	signoff sim $(CONFIG) fpn --corner tt --samples $(SEEDS) --at vdd=$(VDD) -j $(JOBS) --out build/mc

# The test command: the scripts' tests, the pending list, then signoff run on each configuration.
test: netlists-build seq layout-draw checks
	@echo "--- signoff/pending (open items, printed and still run):"; cat signoff/pending
	status=0; \
	signoff run signoff/kp_pixel.toml -j $(JOBS) || status=1; \
	signoff run $(CONFIG) -j $(JOBS) || status=1; \
	exit $$status

# Draw the pixel core into build/layout (layout-draw), extract it flat, print each bus line's
# coupling to VX, and redraw doc/layout.png.
layout-draw:
	@rm -rf build/layout; mkdir -p build/layout; echo "magic: the pixel core into build/layout"
	@cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  ../../layout/kp_pixel.tcl </dev/null >magic.log 2>&1
	@grep 'drc errors' build/layout/magic.log || true
	@test -f build/layout/kp_pixel.gds || { echo "make layout: the script stopped (build/layout/magic.log)" >&2; exit 1; }
	@! grep 'drc errors' build/layout/magic.log | grep -v ': 0 drc errors' >/dev/null

layout: layout-draw
	signoff extract signoff/kp_pixel.toml kp_pixel
	python3 layout/bus_coupling.py build/extracted/kp_pixel.spice
	$${PYTHON_EXE:-python3} layout/plot.py build/layout/kp_pixel.gds doc/layout.png

# The model at tt: characterised from the drawn pixel core (extracted) and a column bit in short
# ngspice runs, run over the 4096-code transfer in Icarus, and matched with three frames of the
# whole chain: about 3 minutes on one core. Ends with one line: the transfer's INL and DNL and
# the largest frame energy.
model: netlists layout-draw
	@echo "make model: the model bench at tt (characterisation, the 4096-code transfer, three frames" \
	  "on transistors to match); about 3 minutes on one core from $$(date +%H:%M); the log is build/model.log"
	@signoff sim $(CONFIG) model --corner tt -j 1 --out build/model > build/model.log 2>&1; \
	  line=$$(grep -m1 '^model tt.*: ' build/model.log) || { tail -n 20 build/model.log; echo "make model: the run printed no figures" >&2; exit 1; }; \
	  grep '^row ' build/model.log; \
	  field() { echo "$$line" | grep -o "\b$$1=[^,]*" | cut -d= -f2; }; \
	  echo "make model: INL $$(field inl_lsb) LSB, DNL $$(field dnl_lsb) LSB (endpoint fit), frame energy $$(field energy_nj) nJ"

# kp_seq's self-checking bench and reset test, then the stock OpenROAD flow.
logic:
	@echo "make logic: kp_seq's bench and reset test (about 15 s), then the stock OpenROAD flow (about 3 minutes)"
	bash logic/tb/run.sh
	bash logic/flow/run.sh

# doc/datasheet.md and its plots from the last sign-off run (make test) or the run folder RUN, with
# the model's curves from that run's model bench or from the run folder MODEL_RUN.
RUN ?= build/signoff/kaipix
datasheet:
	python3 scripts/datasheet.py $(RUN) $(if $(MODEL_RUN),--model $(MODEL_RUN))

# Each block's shortest benches at the crossed corners (outside CI): slow and hot, fast and hot at
# low supply, fast and cold, and passives skewed against the transistors.
CROSSED_CORNERS := ss_hot,ff_hot_low,ff_cold,ss_rc_low,ff_rc_high
CROSSED_BENCHES := front_reset off_leak sample_ron front_inj front_clamp comp_window comp_dark mem_rw stability window overrange
.PHONY: crossed
crossed: netlists seq layout-draw
	@mkdir -p build
	signoff sim corners/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) -j $(JOBS) \
	  --out build/crossed | tee build/crossed.log

# One deck of benches/unit/ at one corner: make unit BENCH=comp_window CORNER=ss
BENCH ?= comp_window
CORNER ?= tt
.PHONY: unit
unit: netlists layout-draw
	signoff sim benches/unit/unit.toml $(BENCH) --corner $(CORNER) -j $(JOBS) --out build/unit/$(BENCH)
