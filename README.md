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
this repository at revision aee8c62, with an empty HOME, which ran `signoff
run -j 6 signoff/array.toml` and `signoff run -j 6 signoff/ottram.toml`
(the run of 26 December 2026, CI-1226: 81 minutes from clone to end,
SIGNOFF PASS for the array and SIGNOFF OPEN for the macro, whose only open
item is the column driver fault of signoff/pending). The worst figure of
every row equals that of CI-1225 (the run of 25 December 2026 at revision
db82685, which the datasheet cites) to the digits given. With the bench
starts held by switches (design notes 12.5), figures that are no row's
worst moved, each marked below with its CI-1225 value where it is more
than a rounding: the half-select excursion at ff, by 0.14% of VDD, and at
the slow corners some window figures, whose late edges a 0.25 ns step cap
times only to about 0.1 ns (design notes 12.7). Every macro figure is extracted: the
drawn array's extraction stands in every macro bench, with the periphery on
its schematic and the estimated runs from the array's edge
(spice/wires.spice). Every cell and window figure is taken on the drawn
cell: the write, write_window and read_window benches carry the extracted
devices and wiring of drawn cells, and the line loads of the extraction
(benches/extracted_loads.py); rsnm and drv, which are DC, take the
schematic cell, whose junctions are those of the drawing. The model row
compares the model with the extracted macro; the sequencer bench runs the
RTL and the reset test the synthesised gate netlist, and the flow's figures
come from its routed layout with extracted wires. The datasheet
(doc/datasheet.rst, section 5) tags each figure with its run. Corners are
those of the specification: tt 1.5 V 27 C, ss 1.35 V 0 C, ff 1.65 V 70 C,
sf and fs 1.35 V at 0 C and 70 C.

The table gives every row of the specification.

| Row | Limit | Result | Bench, corners | Status |
|---|---|---|---|---|
| Checkerboard, 64 words at 20 MHz | 0 bit errors | 0 of 256 bits | checkerboard, tt, extracted | met |
| Pattern, both polarities | 0 bit errors | 0 of 152 bits at each corner | pattern, all five, extracted | met |
| Half-select excursion | at most 10% of VDD | 8.57% worst (ss); tt 8.25, ff 7.91 (7.77 in CI-1225), sf 8.21, fs 8.29 | half_select, all five, extracted | met |
| Read SNM at 1.35 V, 30 samples | at least 250 mV | 453.9 mV worst (sf, sample 18); tt 529.8, ss 519.6, ff 543.5, fs 578.3 | rsnm, all five, schematic cell with drawn junctions | met |
| Write time 0, 30 samples | at most 4 ns | 2.98 ns (sample 24) | write, ss, drawn cells, extracted line loads | met |
| Write time 1, 30 samples | at most 4 ns | 2.82 ns (sample 27) | write, ss, drawn cells, extracted line loads | met |
| Read access, clock to DOUT | at most 12 ns | 10.12 ns; VVSS drop 14 mV | read, ss, extracted | met |
| Hold leakage, array at VDDA and VVSS / 256 | at most 3 nA/bit | 0.034 nA/bit; out of VSSA alone 0.030; a lone cell 0.028 / 0.039 nA; whole macro at VDD and VDDA 0.45 nA/bit in one state (below) | hold, ff, extracted | met |
| Supply current, writes and reads at 20 MHz | at most 50 uA | 45.2 uA | power, tt, extracted | met |
| Model read access against transistors | within 15% | 4.64% worst (sf); tt 4.48, ss 4.35, ff 4.12, fs 4.18 | model, all five, model against extracted | met |
| Sequencer bench (cocotb, RTL) | 0 failures | 0 in 11,435 checks of 210 accesses, 1,630 window edges | seq_bench, one run, schematic (RTL) | met |
| Reset test (Icarus, synthesised netlist) | 0 unknown outputs | 0 of 50 output bits read | seq_reset, one run, schematic (gate netlist) | met |
| Flow: route violations | 0 | 0 | flow, one routed layout, extracted (flow) | met |
| Flow: setup and hold slack, slow corner (5% derate) | at least 0 ns | setup 1.37 ns, hold 2.68 ns (ss_n40C_1v35) | flow, routed, extracted (flow) | met |
| Flow: setup and hold slack, fast corner (5% derate) | at least 0 ns | setup 3.84 ns, hold 0.56 ns (ff_n40C_1v65) | flow, routed, extracted (flow) | met |
| Retention voltage (stretch) | at most 0.55 V | 0.35 V worst (sf); tt 0.15, ss 0.30, ff 0.125, fs 0.25 | drv, all five, schematic cell with drawn junctions | met |
| Pattern at 1.2 V (stretch) | 0 bit errors | 23 of 152 bits wrong | pattern, ss at 1.2 V, extracted | missed, gates nothing |

The drawn array alone (`signoff run signoff/array.toml`, SIGNOFF
PASS in the same run): zero DRC errors in KLayout and Magic,
an LVS match, the planted layout fault caught, and hold leakage at ff of
0.029 nA/bit at VDDA and the VVSS lines (array_hold, bitlines held low
as in the macro, lines at their hold levels through kit buffers,
extracted). The cell is 3.51 x 3.68 um, the array 60.48 x 59.42 um (3,594
um2) with its tap columns (doc/array16x16_layout.png,
doc/sedf10t_layout.png). The whole macro's standby current at ff is 0.450
nA/bit at VDD and VDDA (the hold bench in the same run; design notes
11.1), most of it in the periphery. It was taken in one state: after a
read of 0x5 from row 12, word 1, with the inputs held at that read's
values. The periphery's standby depends on the last access and the input
levels, so the figure is not a bound.

The project's own rows hold the orderings of the access, the half-select
excursion at the top of the supply range, and the read and write windows.

| Row | Limit | Result | Bench, corners | Status |
|---|---|---|---|---|
| Read precharge off before WL rises | at least 0 ns | 1.06 ns (ff); tt 1.66, ss 3.32, sf 3.14, fs 2.01 | order, all five, extracted | met |
| Other rows' VVSS above 90% before WLB rises | at least 0 ns | 0.29 ns (ff); tt 0.53, ss 1.29, sf 1.23, fs 0.72 | order, all five, extracted | met |
| WLB falls before WL | at least 0 ns | 0.71 ns (ff); tt 1.11, ss 2.38, sf 2.27, fs 1.36 | order, all five, extracted | met |
| SAE closes the latch before WL falls | at least 0 ns | 0.94 ns (ff); tt 1.38, ss 2.72, sf 2.53, fs 1.70 | order, all five, extracted | met |
| WL of a read falls before its bitlines are pulled low | at least 0 ns | 0.63 ns (ff); tt 1.06, ss 2.71, sf 2.57, fs 1.27 | order, all five, extracted | met |
| Half-select excursion, ss at 1.65 V 0 C | at most 10% of VDD | 8.84% | half_select, extracted | met |
| Half-select excursion, fs at 1.65 V 70 C | at most 10% of VDD | 8.14% | half_select, extracted | met |
| Read of 0: latch node through its highest switching point (0.73 VDD) before the latch's own enable falls through 90%, 30 samples | at least 0 ns | 0.83 ns (ff, sample 3); tt 1.35, ss 3.57, sf 3.48, fs 1.56 | read_window, all five, drawn cells, extracted loads | met |
| Read of 1: BL above the trip of the sample's own skewed inverter when the latch's own enable has fallen through 10%, 30 samples | at least 0 mV | 387 mV (fs, sample 8); tt 604, ss 550, ff 638, sf 667 | read_window, all five, drawn cells, extracted loads | met |
| Each read's windows closed before the next edge, 30 samples | at least 0 ns | 6.29 ns (ff, sample 18); tt 8.98, ss 29.7 (29.6), sf 30.9, fs 38.9 | read_window, all five, drawn cells, extracted loads | met |
| Both reads captured right, 30 samples | 0 bit errors | 0 in all 150 samples | read_window, all five, drawn cells, extracted loads | met |
| Write 0: QB at 90% before WLA falls through 50%, 30 samples | at least 0 ns | 0.14 ns (ff, sample 5); tt 0.29, ss 1.47, sf 0.61, fs 0.55 | write_window, all five, drawn cells, extracted loads | met |
| Write 1: Q at 90% before WLB falls through 50%, 30 samples | at least 0 ns | 0.18 ns (ff, sample 12); tt 0.35, ss 1.45 (1.49), sf 0.76 (0.60), fs 0.57 | write_window, all five, drawn cells, extracted loads | met |
| WL of each write fallen before the held state is watched, 30 samples | at least 0 ns | 3.94 ns (ff, sample 18); tt 6.42 (6.43), ss 26.8, sf 28.0 (28.1), fs 36.3 | write_window, all five, drawn cells, extracted loads | met |
| Written 0 and written 1 held to the next edge, 30 samples | 1 | 1 in all 150 samples, each write | write_window, all five, drawn cells, extracted loads | met |

The read_window bench reads column 0 through the sequencer's own windows
(its kit cells, rowdec, coldrv, 16 colio, the four sense blocks and the
capture flops, every device with its mismatch, the 31 cells on column 0
and row 5 drawn): first a stored 0, whose latch node must pass the highest
switching point that the latch_switch block bench found over mismatch
(0.73 of VDD) before the latch's own enable falls through 90%, then a
stored 1, whose bitline must stay above the trip of the very inverter that
reads it, found by a ramp of BL0 in the same transient while the sequencer
is held in reset, while the 15 other cells of the column leak onto BL. The
write_window bench writes one drawn cell (the one with the most wiring on
Q and QB) 0 and then 1 through the sequencer's own WENA and WENB windows,
holds the margin from the rising stored node at 90% of VDD to the 50% fall
of its write line, and holds the written state over the last 2 ns of each
period; it makes no read. Both benches run each access one period apart,
the period set by the supply (12 ns at 1.65 V, 18 ns at 1.5 V, 50 ns at
1.35 V), with every window closed before the next edge (the whole rows).

At 1.65 V, the half-select excursion at ss is the thinnest margin of the
design: 8.84% here, 8.95% on the whole extraction, and about 0.6% of VDD
more on the worst of 30 cells under mismatch (design notes 12.3).

The supply current fell from 53.9 to 45.1 uA when every bitline was held
low between accesses and a read precharged only its own word (design notes
5.2); the split of the earlier scheme is in design notes 5.1 and 5.2.

The time of each bench below comes from two whole CI runs: CI-1225 (the
run of 25 December 2026 at revision db82685) before, and CI-1226 (the run
of 26 December 2026 at revision aee8c62, in a fresh clone with an empty
HOME, 81 minutes) after the operating points held by switches (design
notes 12.5). Its figures are printed by `python3 scripts/run_times.py
build/signoff/ottram` at the end of CI: CPU time as the runners print it
(cpu_s: benches/stepping.py for a macro run, benches/extracted_loads.py
for ngspice under it), ngspice's own elapsed time for a plain deck, and
the run folder's wall time where neither is printed (model, rsnm, drv,
flow). Start is the CPU time to the first time point, which holds reading
and expanding the deck and the operating point; steps are the mean of a
run's accepted and rejected steps; memory is the largest resident size of
a run. Six runs share the 8 cores at a time, one thread each, and a run's
CPU time moves by up to a fifth with what runs beside it. A bench's
`minutes` key in signoff/ottram.toml times out each of its runs at that;
the other budgets are the project's targets.

| Bench | Corners and samples | CPU before (CI-1225) | CPU after (CI-1226) | Steps, start, memory (CI-1226) | Budget |
|---|---|---|---|---|---|
| checkerboard | tt | 27 min | 27 min | 14,378 steps, 15 s, 3.3 GB | `minutes` = 90 a run |
| pattern | five corners, and ss at 1.2 V | 117 min, 16 to 25 a run | 115 min, 16 to 23 a run | 10,568 steps, 15 s, 3.3 GB | `minutes` = 75 a run |
| half_select | five corners, and ss and fs at 1.65 V | 41 min, 3.8 to 9.2 a run | 28 min, 3.2 to 5.2 a run | 2,780 steps, 16 s (136 to 535 s before), 3.3 GB | `minutes` = 30 a run |
| order | five corners | 11 min, 1.5 to 2.9 a run | 10 min, 1.5 to 2.6 a run | 1,227 steps, 14 s, 3.3 GB | `minutes` = 20 a run |
| read | ss | 4 min | 3.6 min | 2,667 steps, 13 s, 3.3 GB | `minutes` = 20 |
| hold | ff | 2 min | 2.1 min (elapsed) | | `minutes` = 20 |
| power | tt | 5 min | 4.3 min | 1,944 steps, 15 s, 3.3 GB | `minutes` = 30 |
| model | five corners, one run each | 18 min, 3.4 to 3.7 a run | 17 min wall, 3.3 to 3.8 a run | | `minutes` = 20 a run |
| write | ss, 30 samples | 12 min, 17 to 29 s a sample | 11 min, 17 to 28 s a sample | 0.84 GB | target: 20 min |
| read_window | five corners, 30 samples each | 141 min, 47 to 67 s a sample | 116 min, 33 to 61 s a sample | 1.7 GB | target: 150 min |
| write_window | five corners, 30 samples each | 119 min, 36 to 62 s a sample | 108 min, 32 to 59 s a sample | 1.6 GB | target: 150 min |
| rsnm, drv | five corners (rsnm 30 samples each) | under 2 min wall | 1.9 min wall | | target: 5 min |
| seq_bench, seq_reset | one run each, no corner | 1 s and under 1 s | 1 s and under 1 s | | |
| flow | one run, no corner | 52 s wall (two cores) | 1.0 min wall | | |
| faults | coldrv (write at ss, 30 samples), sense (read at ss), seq_wenb_early (seq_bench) | 6 min wall, the three side by side | 14 min of CPU, 5.4 min wall | | |

CI-1226 took 81 minutes from clone to end and 453 CPU minutes, against 91
and about 515 in CI-1225, with every row, sample, corner and step rule of
CI-1225. A second whole run in a fresh clone, of revision b68aa0b (which
changes only documents and the time table's script), took 74.5 minutes
and 416 CPU minutes with every figure of every row the same as CI-1226:
the time of a whole run moves by about a tenth from one run to the next. Of the 81 minutes, the packages, the build, the tests and the
array's configuration took 46 s together, the macro's rows 75 minutes and
its faults, which start only when every row has been judged, 5.4. Half of the CPU
time (225 minutes) is the 300 window samples and a quarter (115) the six
pattern runs. On two cores the same run would take about four hours,
since memory would allow both cores to run. It misses the project's
target of 60 minutes, which stays open in signoff/pending (ci:minutes),
and the specification's aim of 30. A macro run holds 3.3 GB, since the
kit transistor's model card is copied for every instance, so six runs at
once is the most that fits the machine's 23.5 GB, and two of the 8 cores
idle. Design notes 12.5 to 12.8 give what was changed, tried and left in
this run's work, and 12.1 to 12.4 and 10.3 the earlier steps.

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

`make sim` builds in a few seconds and then runs the checkerboard, about
half an hour of CPU on one core, printing nothing until it ends. Its
progress can be watched in
build/signoff/ottram/spec/checkerboard/tt/run.log, which gains a line
every 100 ns of simulated time (6,500 ns in all), with the steps and CPU
seconds so far. `python3 scripts/run_times.py build/signoff/ottram`
prints each bench's CPU time, steps, start-up and peak memory from a run
folder, as CI does at its end.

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
| scripts/ | generators of the array, wire loads, write, window and array-hold benches, vectors and stimuli; sequencer synthesis and netlist; coupling reduction of the extraction; the periphery's area estimate (area_estimate.py), the datasheet's curves (datasheet_plots.py), the switches that hold a bench's cells for its operating point (cell_hold.py) and the time table of a run folder (run_times.py) |
| tests/ | the project's tests; cases/ holds the vector files of the macro benches (generated by scripts/patterns.py), faults/ the planted faults |
| signoff/ | the sign-off configurations (macro and array), the locked limits and the open list |
| model/ | ottram_model.py, the read access and bit-failure model (numpy, scipy) |
| flow/ | run_flow.py and its settings: the sequencer through the stock OpenROAD flow, timed at the slow and fast Liberty corners |
| doc/ | the datasheet (datasheet.rst), design review, design notes, the layout plots and the datasheet's curves (drawn by scripts/datasheet_plots.py, `make curves`) |
