# Ottram

Ottram is a 256-bit (64 words of 4 bits) bit-interleaved SRAM macro for
SKY130, built from the single-ended, read-decoupled SEDF10T cell with
data-aware write assist ("A data-aware write-assist 10T SRAM cell with
bit-interleaving capability"). It is the always-on data memory of a
battery-powered sensor chip and runs from one supply of 1.35 to 1.65 V, 0 to
70 C, at 20 MHz. Every analog block is hand-written SPICE on the kit's
nfet_01v8 and pfet_01v8; the access sequencer is SystemVerilog, synthesised
by Yosys to sky130_fd_sc_hd and simulated as the kit's transistor cells
inside the macro.

The 16 x 16 array is drawn (layout/array16x16.py), passes DRC and LVS as a
block of its own, and its extraction stands in every macro bench; the
periphery (row decoder, column driver, column I/O, sense) is simulated from
its schematic with the estimated runs from the array's edge to it
(spice/wires.spice). The sequencer has a self-checking cocotb bench, a
reset test of its synthesised netlist in Icarus and a run of the stock
OpenROAD flow; a numpy and scipy model predicts read access and the margins
of a bit against supply. Of the model's read access, 83 to 87% is the
sequencer's and row decoder's delay measured on their transistors; its only
equation is the bitline term, and it quotes each margin as its distance
from zero in sigma with its sample count, and a failure probability beyond
the sampled range only as a bound (datasheet section 6). The datasheet is
[doc/datasheet.rst](doc/datasheet.rst).

## 1. Block diagram

```
 CLK RST_N ADDR[3:0] WSEL[1:0] WE DIN[3:0]
   |    |      |         |      |     |
 +-v----v------v---------v------v-----v--------------+
 | ottram_seq: input flops, start/write flops,       |  rtl/ottram_seq.sv
 | ten clkdlybuf4s50 taps, one kit gate a window     |
 +--+------+------+-------+------+------+----+----+--+
   A[3:0] WLEN  VLOW  SEL[3:0] D[3:0] WENA/WENB |    |
    |      |      |      |      |      |   WPD[3:0] PRE_B[3:0] SAE
 +--v------v------v-+  +-v------v------v-+    |    |    |
 | rowdec           |  | coldrv          |    |    |    |
 | WL, VVSS per row |  | WLA = WENA.SEL.~D|   |    |    |
 |                  |  | WLB = WENB.SEL.D |   |    |    |
 +--+---------+-----+  +--+---------+----+    |    |    |
  WL[15:0] VVSS[15:0]  WLA[15:0] WLB[15:0]    |    |    |
    |         |           |         |      +--v----v--+ |
 +--v---------v-----------v---------v--+   | colio x16| |
 | array16x16: 256 sedf10t, VDDA/VSSA  |<->| pull-down| |
 | column 4b+w = bit b of word w       |   | precharge| |
 +------------------+------------------+   +----------+ |
                    | BL[15:0]                          |
 +------------------v-----------------------------------v-+
 | sense x4: skewed inverter a BL, 4:1 mux, latch, buffer | -> DOUT[3:0]
 +--------------------------------------------------------+
```

A write takes two phases inside one clock-high window. WLA writes the zeros
while VLOW holds every row's VVSS low, so no half-selected cell carries a
read current; WLB then writes the ones with the other rows' VVSS back high.
Every bitline is held low between accesses and through a write (WPD); a
read precharges only the four bitlines of its word (PRE_B of that word)
before WL opens, and pulls them low again after it closes. Every window
opens and closes on taps of a kit delay chain started by the rising clock
edge, so no access lasts longer than the chain, whatever the clock's high
time. A tap takes 0.79 ns at tt, 1.75 ns at ss, 0.49 ns at ff and 4.45 ns
at ss and 1.2 V (tap_ns of the sequencer's block bench, kit cells with 10
and 15 fF loads; `signoff sim` runs of design notes 11.2).

| window | write | read |
|---|---|---|
| VLOW (every other row's VVSS low) | tap 0 to tap 5 | - |
| WENA (WLA of the zeros) | tap 1 to tap 4 | - |
| WENB (WLB of the ones) | tap 6 to tap 9 | - |
| WLEN (WL of the row) | tap 1 to tap 10 | tap 3 to tap 8 |
| PRE_B of the word (precharge) | - | start to tap 2 |
| WPD of the word (pull-down off) | - | start to tap 10 |
| SAE (latch open) | - | tap 3 to tap 7 |

Tap 10 also clears the start and write flops, and every tap falls one gate
after both are low (design notes 3.3).

## 2. Ports

The macro's ports are listed in the table below.

| port | direction | function |
|---|---|---|
| CLK | in | access on the rising edge; stop it low for hold |
| RST_N | in | asynchronous reset of the sequencer, clears every window |
| ADDR[3:0] | in | row |
| WSEL[1:0] | in | word of the row |
| WE | in | 1 for a write, 0 for a read |
| DIN[3:0] | in | write data |
| DOUT[3:0] | out | read data, valid before the next rising edge |
| VDD, VSS | supply | periphery and sequencer |
| VDDA, VSSA | supply | array alone, tied to VDD and VSS on the chip |

## 3. Results

Each figure below comes from one whole `bash .ci/run` in a fresh clone of
this repository at revision 299504e, which ran `signoff run -j 6
signoff/ottram.toml` and `signoff run -j 6 signoff/array.toml` (bench and
corners named; the run of 24 December 2026, 102 minutes from clone to
end, SIGNOFF PASS for both). Every macro figure is extracted: the drawn
array's extraction stands in every macro bench, with the periphery on its
schematic and the estimated runs from the array's edge
(spice/wires.spice). The cell benches (rsnm, drv) and the write bench's
cell are the schematic cell, the write bench with its line loads read from
the extraction. The model row compares the model with the extracted
macro; the sequencer bench runs the RTL and the reset test the synthesised
gate netlist (schematic), and the flow's figures come from its routed
layout with extracted wires. The datasheet (doc/datasheet.rst, section 5)
tags each figure with its run. Corners are those of the specification: tt
1.5 V 27 C, ss 1.35 V 0 C, ff 1.65 V 70 C, sf and fs 1.35 V at 0 C and
70 C.

The table gives every row of the specification.

| Row | Limit | Result | Bench, corners | Status |
|---|---|---|---|---|
| Checkerboard, 64 words at 20 MHz | 0 bit errors | 0 of 256 bits | checkerboard, tt, extracted | met |
| Pattern, both polarities | 0 bit errors | 0 of 152 bits at each corner | pattern, all five, extracted | met |
| Half-select excursion | at most 10% of VDD | 8.22% worst (ss); 7.55 tt, 6.84 ff, 6.93 sf, 5.58 fs | half_select, all five, extracted | met |
| Read SNM at 1.35 V, 30 samples | at least 250 mV | 453.9 mV worst (sf, sample 18); tt 529.8, ss 519.6, ff 543.5, fs 578.3 | rsnm, all five, schematic cell | met |
| Write time 0, 30 samples | at most 4 ns | 2.56 ns (sample 24) | write, ss, schematic cell, extracted line loads | met |
| Write time 1, 30 samples | at most 4 ns | 2.47 ns (sample 8) | write, ss, schematic cell, extracted line loads | met |
| Read access, clock to DOUT | at most 12 ns | 10.71 ns; VVSS drop 25 mV | read, ss, extracted | met |
| Hold leakage, out of VSSA / 256 | at most 3 nA/bit | 0.031 nA/bit; lone cell 0.032 nA | hold, ff, extracted | met |
| Supply current, writes and reads at 20 MHz | at most 50 uA | 45.1 uA | power, tt, extracted | met |
| Model read access against transistors | within 15% | 5.47% worst (tt); ss 4.09, ff 1.33, sf 3.83, fs 3.78 | model, all five, model against extracted | met |
| Sequencer bench (cocotb, RTL) | 0 failures | 0 in 11,435 checks of 210 accesses, 1,630 window edges | seq_bench, one run, schematic (RTL) | met |
| Reset test (Icarus, synthesised netlist) | 0 unknown outputs | 0 of 50 output bits read | seq_reset, one run, schematic (gate netlist) | met |
| Flow: route violations | 0 | 0 | flow, one routed layout, extracted (flow) | met |
| Flow: setup and hold slack, slow corner (ss_n40C_1v35, 5% derate) | at least 0 ns | setup 1.37 ns, hold 2.68 ns | flow, routed, extracted (flow) | met |
| Flow: setup and hold slack, fast corner (ff_n40C_1v65, 5% derate) | at least 0 ns | setup 3.84 ns, hold 0.56 ns | flow, routed, extracted (flow) | met |
| Retention voltage (stretch) | at most 0.55 V | 0.35 V worst (sf); tt 0.15, ss 0.30, ff 0.125, fs 0.25 | drv, all five, schematic cell | met |
| Pattern at 1.2 V (stretch) | 0 bit errors | 35 of 152 bits wrong | pattern, ss at 1.2 V, extracted | missed, gates nothing |

The drawn array alone (`signoff run signoff/array.toml`, SIGNOFF PASS):
zero DRC errors in KLayout and Magic, an LVS match, and hold leakage at ff
of 0.029 nA/bit (array_hold, lines at their hold levels through kit
buffers, extracted). The cell is 3.51 x 3.68 um, the array 60.48 x 59.42 um
(3,594 um2) with its tap columns (doc/array16x16_layout.png,
doc/sedf10t_layout.png).

Below 1.35 V at ss, the pattern (extracted) read every bit right at 1.3 V
and at 1.25 V (`signoff sim signoff/ottram.toml pattern --corner ss --at
vdd=1.25,1.3`) and 35 of 152 wrong at 1.2 V, so the macro works at ss down
to 1.25 V at 20 MHz (design notes 3.3).

The project's own rows hold the orderings of the access, the read window
and the write window.

| Row | Limit | Result | Bench, corners | Status |
|---|---|---|---|---|
| Read precharge off before WL rises | at least 0 ns | 1.06 ns (ff); tt 1.81, ss 3.56, sf 3.23, fs 1.97 | pattern, all five, extracted | met |
| Other rows' VVSS above 90% before WLB rises | at least 0 ns | 0.36 ns (ff); tt 0.57, ss 1.40, sf 1.47, fs 0.72 | pattern, all five, extracted | met |
| WLB falls before WL | at least 0 ns | 0.71 ns (ff); tt 1.10, ss 2.41, sf 2.52, fs 1.39 | pattern, all five, extracted | met |
| SAE closes the latch before WL falls | at least 0 ns | 1.05 ns (ff); tt 1.53, ss 3.19, sf 2.85, fs 1.76 | pattern, all five, extracted | met |
| WL of a read falls before its bitlines are pulled low | at least 0 ns | 0.36 ns (ff); tt 0.96, ss 2.69, sf 2.64, fs 1.43 | pattern, all five, extracted | met |
| Read of 0: skewed inverter through 50% before SAE falls, 30 samples | at least 0 ns | 1.00 ns (ff, sample 28); tt 1.64, ss 4.10, sf 4.05, fs 1.89 | read_window, all five, extracted loads | met |
| Read of 1: inverter output below the latch's switching point at SAE close, 30 samples | at least 0 mV | 465 mV (fs, sample 8); tt 519, ss 467, ff 571, sf 468 | read_window, all five, extracted loads | met |
| Both reads captured right, 30 samples | 0 bit errors | 0 in all 150 samples | read_window, all five, extracted loads | met |
| Write 0: QB at 90% before WLA falls through 50%, 30 samples | at least 0 ns | 0.28 ns (ff, sample 1); tt 0.51, ss 1.80, sf 1.08, fs 0.76 | write_window, all five, extracted loads | met |
| Write 1: Q at 90% before WLB falls through 50%, 30 samples | at least 0 ns | 0.31 ns (ff, sample 1); tt 0.53, ss 1.86, sf 1.18, fs 0.70 | write_window, all five, extracted loads | met |
| Written state held after its cycle and the read after it | 1 | 1 in all 150 samples, each write | write_window, all five, extracted loads | met |

The read_window bench reads column 0 through the sequencer's own windows
(its kit cells, rowdec, coldrv, 16 colio, the four sense blocks and the
capture flops, every device with its mismatch): first a stored 0, whose
read must pull the skewed inverter's output through 50% before SAE falls
through 50%, then a stored 1, whose output must stay below the switching
point of the sense mux and latch (0.35 of VDD, the lowest that the
latch_switch block bench found) while the 15 other cells of the column
leak onto BL. The write_window bench writes one cell 0 and then 1 through
the sequencer's own WENA and WENB windows and holds the margin from the
rising stored node at 90% of VDD to the 50% fall of its write line. Both
take the line loads of the extraction (benches/extracted_loads.py). With
every line load scaled by 1.2 at ff and by 0.8 at ss, outside CI, every
sample still holds (design notes 7).

The supply current fell from 53.9 to 45.1 uA when every bitline was held
low between accesses and a read precharged only its own word (design notes
5.2); the split of the earlier scheme is in design notes 5.1 and 5.2.

Each run's time below is from that CI run: ngspice's own elapsed total
for a deck, the run folder's wall time for a command bench. Six runs share
the 8 cores at a time, one thread each, so a run's time stands for its CPU
time. The budget is the CPU time a bench may take in all; the benches with
`minutes` in signoff/ottram.toml time out a run at that.

| Bench | Corners and samples | Time a run | CPU in all | Budget |
|---|---|---|---|---|
| checkerboard | tt | 53 min | 53 min | 90 min a run |
| pattern | five corners, and ss at 1.2 V | 30 to 34 min | 194 min | 75 min a run, 240 in all |
| half_select | five corners | 3.0 to 5.0 min | 19 min | 30 min a run |
| read | ss | 2.7 min | 3 min | 20 min |
| hold | ff | 1.8 min | 2 min | 20 min |
| power | tt | 8.1 min | 8 min | 30 min |
| write | ss, 30 samples | 15 to 29 s | 11 min | 20 min |
| read_window | five corners, 30 samples each | 45 to 80 s | 147 min | 200 min |
| write_window | five corners, 30 samples each | 41 to 58 s | 121 min | 150 min |
| model | five corners, one run each | 2.4 to 2.7 min | 13 min | 20 min a run |
| rsnm, drv | five corners (rsnm 30 samples each) | a few seconds | under 2 min | 5 min |
| seq_bench, seq_reset | one run each, no corner | 1 s and under 1 s | under 2 s | |
| flow | one run, no corner | 61 s wall (two cores) | not taken in this run; 77 to 91 s in `signoff sim` runs | |
| fault coldrv_data_gate | write at ss, 30 samples | 21 s | 11 min; 5.6 min wall, over its budget | 5 min wall |
| fault sense_pullup_series | read at ss | 2.6 min | 3 min | 20 min |
| fault seq_wenb_early | seq_bench | 2 s | 2 s | |
| array.toml | DRC, LVS, extraction, array_hold at three corners | | under 1 min wall | 5 min |

The whole CI run took 102 minutes, the sign-off of the macro 96 of them
for its rows and 6 for its faults: 585 CPU minutes on six runs at a time.
That misses both the specification's aim of 30 minutes on 8 cores and this
project's own target of 75 minutes; it stays under the 120-minute landing
limit. What holds it is the simulated work, not the scheduling: the
pattern at six supplies and corners (194 CPU minutes), the two window
benches over 150 samples each (268), and the checkerboard, whose 53
minutes on one thread are a floor for the whole run. Each run carries the
extracted array at 0.25 ns steps, which the latches need (design notes
4.2); the window benches keep a tight truncation-error tolerance because
steps of up to 1 ns moved their margins by 50 ps (the benches' comments).
Six runs at a time is the most that fits: a macro run holds 3.4 GB and a
window run 2.2 GB (measured as resident size with the extracted array), so
six macro runs take about 20 GB of the machine's 23.5, and a seventh would
leave none.

## 4. Using it

Two tools come from the machine, not from this repository: the kit under
`$PDK_ROOT` (sky130A) with ngspice, Yosys, Magic, Netgen and KLayout's
Python module (`$PYTHON_EXE`), and `signoff`, the sign-off command that
judges every row of the specification, draws nothing and is not part of
this repository. Only a run whose last line reads SIGNOFF PASS is signed
off; SIGNOFF OPEN means that everything that failed is on the open list,
signoff/pending, which CI prints.

    make sim          # the checkerboard at typical, the macro's main job
    bash .ci/run      # builds from source, runs the tests and the whole sign-off

`make test` runs the project's own tests (pytest; numpy, scipy, pytest,
cocotb and matplotlib are in requirements.txt). `make all` synthesises the sequencer, writes the
bench stimuli, draws the array into build/gds/ and extracts it into
build/extracted/ (`signoff extract`, then scripts/reduce_coupling.py, which
grounds couplings under 3% of both nets' wiring; design notes 6.1).
`make pictures` redraws the two layout plots of doc/, `make flow_picture`
the sequencer's routed layout, and `make curves RUN=FOLDER` the datasheet's
curves from a run folder that holds the model bench at its five corners
and the rsnm bench at tt and sf. While designing, one
bench at one corner runs with `signoff sim signoff/ottram.toml BENCH
--corner tt`, and `make blocks CORNER=ss` prints every figure of the five
block benches (sequencer, column I/O, sense, row decoder, column driver)
and of the sense latch's switching point (latch_switch) through
benches/blocks.toml, a configuration for `signoff sim` alone that CI does
not run. `signoff run signoff/array.toml` signs off the drawn array alone:
DRC, LVS and its hold leakage.

## 5. Files

The repository is laid out as follows.

| path | contents |
|---|---|
| spice/ | one block a file: sedf10t, array16x16 and wires (generated), colio, sense, rowdec, coldrv, the macro top ottram |
| rtl/ | the sequencer |
| layout/ | array16x16.py, the klayout.db script that draws the cell and the array |
| benches/ | one ngspice deck a bench; fixture.spice holds the macro with its kit input buffers and capture flops; extracted_loads.py runs a bench with the line loads read from the extracted array; blocks.toml runs the block benches; model.py runs the model's block simulations, the model and the macro read it is compared with; seq_bench.py (cocotb) and seq_reset.py (Icarus) check the sequencer's logic |
| scripts/ | generators of the array, wire loads, write, window and array-hold benches, vectors and stimuli; sequencer synthesis and netlist; coupling reduction of the extraction; the periphery's area estimate (area_estimate.py) and the datasheet's curves (datasheet_plots.py) |
| tests/ | the project's tests; cases/ holds the vector files of the macro benches (generated by scripts/patterns.py), faults/ the planted faults |
| signoff/ | the sign-off configurations (macro and array), the locked limits and the open list |
| model/ | ottram_model.py, the read access and bit-failure model (numpy, scipy) |
| flow/ | run_flow.py and its settings: the sequencer through the stock OpenROAD flow, timed at the slow and fast Liberty corners |
| doc/ | the datasheet (datasheet.rst), design review, design notes, the layout plots and the datasheet's curves (drawn by scripts/datasheet_plots.py, `make curves`) |
