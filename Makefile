# KHABIT channel: build, benches and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

RTL := rtl/khabit_sequencer.sv

.PHONY: all rtl typ corners crossings mismatch flow model-sweep tester plots pytest layout core layout-png signoff test clean

all: rtl

rtl: build/rtl/conv_seq.xspice

# the conv bench runs the synthesised sequencer as XSPICE gates
build/rtl/conv_seq.json: $(RTL) benches/conv_seq.sv tools/conv_seq.ys
	mkdir -p $(dir $@)
	yosys -q -l build/rtl/conv_seq.log tools/conv_seq.ys

build/rtl/conv_seq.xspice: build/rtl/conv_seq.json tools/seq2xspice.py
	$(PYTHON) tools/seq2xspice.py $< $@ --top conv_seq

# one whole conversion at typical
typ: rtl
	$(SIGNOFF) sim signoff/khabit.toml conv --corner tt

# every SPICE bench at all five corners, one folder a bench
SPICE_BENCHES := conv offset pedestal noise delay azloop rbuf latch
CORNERS := tt,ss_cold,sf_cold,ff_hot,fs_hot

corners: rtl
	@set -e; for bench in $(SPICE_BENCHES); do \
		$(SIGNOFF) sim signoff/khabit.toml $$bench --corner $(CORNERS) --samples 0 --out build/corners/$$bench; \
	done
	@echo "results: build/corners/*/spec/table.md"

# the block benches at the crossings of the supply, temperature and passive ranges
CROSSINGS := ss_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs
CROSSING_BENCHES := rbuf azloop noise delay latch offset pedestal

crossings: rtl
	$(SIGNOFF) sim signoff/crossings/khabit-crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 --out build/crossings
	@echo "results: build/crossings/spec/table.md"

# the 30 seeded mismatch samples of the offset bench at tt
mismatch:
	$(SIGNOFF) sim signoff/khabit.toml offset --samples 30 --out build/mismatch/offset
	@echo "results: build/mismatch/offset/spec/table.md"

# the sequencer through the stock OpenROAD flow (ihp-sg13g2), in build/flow; prints its three figures
flow:
	$(PYTHON) flow/run_flow.py

# the model bench at typical; its transfer curve and forced codes are copied to build/model
SWEEP ?= 64
MODEL_RUN := build/signoff/khabit.sim.model/spec/model/tt

model-sweep:
	$(SIGNOFF) sim signoff/khabit.toml model --corner tt
	mkdir -p build/model
	cp $(MODEL_RUN)/transfer.csv $(MODEL_RUN)/model.log $(MODEL_RUN)/model_params.txt build/model/

# the tester's verdict on the first SWEEP blocks of that sweep
tester: model-sweep
	$(PYTHON) -m khabit.tester build/model/transfer.csv build/model/model.log --blocks $(SWEEP)

# the datasheet's plots from a whole signoff run (RUN); the plane plot reruns its conv deck at tt
# to 80 us with the plotted nodes written out
RUN ?= build/signoff/khabit
RUN_NAME ?= signoff run at $(shell git rev-parse --short HEAD)
PLANE ?= build/plane/plane.dat
PLANE_NAME ?= conv at tt to 80 us, deck of the $(RUN_NAME)

$(PLANE):
	$(PYTHON) tools/conv_plane.py $(RUN)/spec/conv/tt $(dir $(PLANE))

plots: $(PLANE)
	PYTHONPATH=. $(PYTHON) tools/plot_transfer.py $(RUN)/spec/model/tt/transfer.csv doc/model_transfer.png --run "$(RUN_NAME)"
	PYTHONPATH=. $(PYTHON) tools/plot_offset.py $(RUN)/spec/offset doc/offset.png --run "$(RUN_NAME)"
	PYTHONPATH=. $(PYTHON) tools/plot_plane.py $(PLANE) doc/conv_plane.png --start-us 47.5 --stop-us 61 --run "$(PLANE_NAME)"

pytest:
	$(PYTHON) -m pytest -q tests

# the shared-comparator block, drawn by Magic from the kit's generators, in build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/block.gds build/layout/block.spice

# Magic in batch exits 0 after a Tcl error, so a missing GDS is what fails the step.
build/layout/block.gds: layout/block.tcl
	mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/magic.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 build/layout/magic.log; echo "no GDS from layout/block.tcl"; exit 1; }

# LVS compares the block less its wire estimate, which the extraction replaces
build/layout/block.spice: spice/block.spice
	mkdir -p $(dir $@)
	sed '/^[Cc]/d' $< > $@

# layout, DRC, LVS, extraction and the extracted block at rest
core: layout
	$(SIGNOFF) run signoff/core.toml
	@echo "results: build/signoff/core/report.json (layout build/layout/block.gds)"

# the datasheet's picture of the block; KLayout's Python module lives in PYTHON_EXE
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout-png: build/layout/block.gds
	$(KLAYOUT_PYTHON) tools/layout_png.py $< doc/block_layout.png

# every configuration, whole; signoff's last line is the verdict
signoff: rtl layout
	@set -e; for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config; \
	done

test: rtl pytest signoff

clean:
	rm -rf build
