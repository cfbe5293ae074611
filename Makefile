# ----------------------------------------------------------------------------
# Makefile  build of the macro's generated netlists and layout
# ----------------------------------------------------------------------------

PYTHON   ?= python3
YOSYS    ?= yosys
KIT_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SEQ       = build/seq

# sequencer ports in subcircuit order
SEQ_PORTS = CLK RST_N ADDR WSEL WE DIN A SEL D WLEN VLOW WENA WENB WPD PRE_B SAE

.PHONY: all seq stim layout extracted pictures patterns netlists test sim blocks clean pdk_root FORCE

STIM      = build/stim
VECTORS   = $(wildcard tests/cases/*.vec)
STIMULI   = $(patsubst tests/cases/%.vec,$(STIM)/%.spice,$(VECTORS))

all: seq stim layout extracted

seq: $(SEQ)/ottram_seq.spice

stim: $(STIMULI)

pdk_root:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }

# sequencer synthesis and netlist
$(SEQ)/ottram_seq.json $(SEQ)/ottram_seq.v &: rtl/ottram_seq.sv scripts/synth_seq.tcl | pdk_root
	mkdir -p $(SEQ)
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) $(YOSYS) -q -l $(SEQ)/synth.log -c scripts/synth_seq.tcl

$(SEQ)/ottram_seq.spice: $(SEQ)/ottram_seq.json scripts/seq_netlist.py | pdk_root
	$(PYTHON) scripts/seq_netlist.py --ports "$(SEQ_PORTS)" $< $(KIT_SPICE) $@

# array layout
# The GDS is drawn every time, in under a second, so a patched copy of the
# script always gets its own GDS.
KLAYOUT_PYTHON = $(or $(PYTHON_EXE),python3)

layout:
	@$(KLAYOUT_PYTHON) -c "import klayout.db" 2>/dev/null || \
	  { echo "layout: $(KLAYOUT_PYTHON) cannot import klayout.db; set PYTHON_EXE to one that can" >&2; exit 1; }
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/array16x16.py build/gds/array16x16.gds

# extracted array for the macro benches
# Magic's extraction through signoff, with the couplings that are negligible
# for both of their nets grounded, so that each macro run is about a fifth
# faster; scripts/reduce_coupling.py gives the rule.
extracted: layout
	signoff extract signoff/array.toml array16x16 --out build/extract --to build/extracted
	$(PYTHON) scripts/reduce_coupling.py build/extracted/array16x16.spice build/extracted/array16x16_reduced.spice

# bench stimuli from the vector files
# The half-select stimulus also watches every cell that no write touches.
# Cell nodes are named as in the extracted array that sign-off simulates;
# `make stim ARRAY_VIEW=schematic` names them for `signoff sim --schematic`.
# The stimuli are always rewritten, since the view is not in their names.
ARRAY_VIEW ?= extracted

$(STIM)/%.spice: tests/cases/%.vec scripts/stimulus.py FORCE
	mkdir -p $(STIM)
	$(PYTHON) scripts/stimulus.py --view $(ARRAY_VIEW) $(if $(filter half_select,$*),--disturb) $< $@

FORCE:

# generated sources, committed with their generators
patterns:
	$(PYTHON) scripts/patterns.py tests/cases

netlists:
	$(PYTHON) scripts/array_netlist.py spice/array16x16.spice
	$(PYTHON) scripts/wires_netlist.py spice/wires.spice
	$(PYTHON) scripts/write_bench.py benches/write.sp
	$(PYTHON) scripts/array_hold_bench.py benches/array_hold.sp
	$(PYTHON) scripts/array_hold_bench.py --macro benches/hold.sp
	$(PYTHON) scripts/read_window_bench.py benches/read_window.sp
	$(PYTHON) scripts/write_bench.py --window benches/write_window.sp

test:
	$(PYTHON) -m pytest -q tests

# the checkerboard at typical, the macro's main job
sim: all
	signoff sim signoff/ottram.toml checkerboard --corner tt

# the block benches at one corner, while designing
CORNER ?= tt
blocks: seq
	signoff sim benches/blocks.toml seq colio sense rowdec coldrv latch_switch --corner $(CORNER) --out build/blocks

# layout pictures, committed
pictures: layout
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/gds/array16x16.gds sedf10t doc/sedf10t_layout.png 800
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/gds/array16x16.gds array16x16 doc/array16x16_layout.png 800

clean:
	rm -rf $(SEQ) $(STIM) build/gds

# sequencer through the stock OpenROAD flow
# Each run empties build/flow first; the picture is committed.
.PHONY: flow flow_picture
FLOW_GDS = build/flow/results/sky130hd/ottram_seq/base/6_final.gds

flow: | pdk_root
	$(PYTHON) flow/run_flow.py

flow_picture: flow
	$(KLAYOUT_PYTHON) flow/layout_picture.py $(FLOW_GDS) doc/seq_layout.png 600

# datasheet curves from the folder of one run that holds the model bench at
# its five corners and the rsnm bench at tt and sf (a whole sign-off run, or
# signoff sim runs gathered under one spec/ folder); the PNGs are committed.
.PHONY: curves
RUN ?= build/signoff/ottram
curves:
	$(PYTHON) scripts/datasheet_plots.py $(RUN) doc
