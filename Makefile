# ----------------------------------------------------------------------------
# Makefile  build of the macro's generated netlists
# ----------------------------------------------------------------------------

PYTHON   ?= python3
YOSYS    ?= yosys
KIT_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SEQ       = build/seq

# sequencer ports in subcircuit order
SEQ_PORTS = CLK RST_N ADDR WSEL WE DIN A SEL D WLEN VLOW WENA WENB WPD PRE_B SAE

.PHONY: all seq stim patterns netlists test sim blocks clean pdk_root

STIM      = build/stim
VECTORS   = $(wildcard tests/cases/*.vec)
STIMULI   = $(patsubst tests/cases/%.vec,$(STIM)/%.spice,$(VECTORS))

all: seq stim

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

# bench stimuli from the vector files
# The half-select stimulus also watches every cell that no write touches.
$(STIM)/%.spice: tests/cases/%.vec scripts/stimulus.py
	mkdir -p $(STIM)
	$(PYTHON) scripts/stimulus.py $(if $(filter half_select,$*),--disturb) $< $@

# generated sources, committed with their generators
patterns:
	$(PYTHON) scripts/patterns.py tests/cases

netlists:
	$(PYTHON) scripts/array_netlist.py spice/array16x16.spice
	$(PYTHON) scripts/wires_netlist.py spice/wires.spice
	$(PYTHON) scripts/write_bench.py benches/write.sp
	$(PYTHON) scripts/write_bench.py --window benches/write_window.sp

test:
	$(PYTHON) -m pytest -q tests

# the checkerboard at typical, the macro's main job
sim: all
	signoff sim signoff/ottram.toml checkerboard --corner tt

# the five block benches at one corner, while designing
CORNER ?= tt
blocks: seq
	signoff sim benches/blocks.toml seq colio sense rowdec coldrv --corner $(CORNER) --out build/blocks

clean:
	rm -rf $(SEQ) $(STIM)
