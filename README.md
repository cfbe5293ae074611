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

This is the first cut: the whole macro works as transistors on the
schematic with estimated wire loads. The array is not drawn yet, so no
figure below is extracted.

## 1. Block diagram

```
 CLK RST_N ADDR[3:0] WSEL[1:0] WE DIN[3:0]
   |    |      |         |      |     |
 +-v----v------v---------v------v-----v--------------+
 | ottram_seq: input flops, start/write flops,       |  rtl/ottram_seq.sv
 | eleven clkdlybuf4s50 taps, one kit gate a window  |
 +--+------+------+-------+------+------+----+----+--+
   A[3:0] WLEN  VLOW  SEL[3:0] D[3:0] WENA/WENB WPD PRE_B SAE
    |      |      |      |      |      |      |    |    |
 +--v------v------v-+  +-v------v------v-+    |    |    |
 | rowdec           |  | coldrv          |    |    |    |
 | WL, VVSS per row |  | WLA = WENA.SEL.~D|   |    |    |
 |                  |  | WLB = WENB.SEL.D |   |    |    |
 +--+---------+-----+  +--+---------+----+    |    |    |
  WL[15:0] VVSS[15:0]  WLA[15:0] WLB[15:0]    |    |    |
    |         |           |         |      +--v----v--+ |
 +--v---------v-----------v---------v--+   | colio x16| |
 | array16x16: 256 sedf10t, VDDA/VSSA  |<->| precharge| |
 | column 4b+w = bit b of word w       |   | pull-down| |
 +------------------+------------------+   +----------+ |
                    | BL[15:0]                          |
 +------------------v-----------------------------------v-+
 | sense x4: skewed inverter a BL, 4:1 mux, latch, buffer | -> DOUT[3:0]
 +--------------------------------------------------------+
```

A write takes two phases inside one clock-high window. WLA writes the zeros
while VLOW holds every row's VVSS low, so no half-selected cell carries a
read current; WLB then writes the ones with the other rows' VVSS back high.
Every window opens and closes on taps of a kit delay chain started by the
rising clock edge, so no access lasts longer than the chain, whatever the
clock's high time.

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

Each figure below comes from one whole `bash .ci/run` in a fresh clone, which
ran `signoff run signoff/ottram.toml` (bench and corners named) and ended
SIGNOFF OPEN. Every figure is on the schematic with the estimated wire loads
of spice/wires.spice; none is extracted and none comes from the model.
Corners are those of the specification: tt 1.5 V 27 C, ss 1.35 V 0 C,
ff 1.65 V 70 C, sf and fs 1.35 V at 0 C and 70 C.

The table gives every row of the specification (the project's own ordering
rows follow it).

| Row | Limit | Result | Bench, corners | Status |
|---|---|---|---|---|
| Checkerboard, 64 words at 20 MHz | 0 bit errors | 0 of 256 bits | checkerboard, tt | met |
| Pattern, both polarities | 0 bit errors | 0 of 152 bits at each corner | pattern, all five | met |
| Half-select excursion | at most 10% of VDD | 6.0% worst (fs); 4.9 tt, 5.9 ss, 4.4 ff, 4.4 sf | half_select, all five | met |
| Read SNM at 1.35 V, 30 samples | at least 250 mV | 453.9 mV worst (sf, sample 18); tt 529.8, ss 519.6, ff 543.5, fs 578.3 | rsnm, all five | met |
| Write time 0, 30 samples | at most 4 ns | 2.52 ns (sample 24) | write, ss | met |
| Write time 1, 30 samples | at most 4 ns | 2.45 ns (sample 8) | write, ss | met |
| Read access, clock to DOUT | at most 12 ns | 6.29 ns; VVSS drop 73 mV | read, ss | met |
| Hold leakage, out of VSSA / 256 | at most 3 nA/bit | 0.032 nA/bit; lone cell 0.032 nA | hold, ff | met |
| Supply current, writes and reads at 20 MHz | at most 50 uA | 53.2 uA | power, tt | missed, on the open list |
| Model read access against transistors | within 15% | not built | | open |
| Sequencer bench, reset test, flow | 0 failures, 0 unknowns, 0 violations, no negative slack | not built | | open |
| Retention voltage (stretch) | at most 0.55 V | 0.35 V worst (sf); tt 0.15 | drv, all five | met |
| Pattern at 1.2 V (stretch) | 0 bit errors | 79 of 152 bits wrong | pattern, ss at 1.2 V | missed, not yet studied, gates nothing |

Every access edge is ordered by the sequencer's taps; the pattern bench
prints the margins of the first write and the first read as rows of the
project's own. Their smallest values, all at ff, are 0.87 ns (precharge off
to WL rise), 0.30 ns (other rows' VVSS back above 90% to WLB rise), 0.55 ns (WLB fall to
WL fall), 0.23 ns (WL fall to precharge on) and 0.81 ns (SAE close to WL
fall).

The read window of one column is held over mismatch by three more rows of
the project's own, on the read_window bench: column 0 read through the
sequencer's own windows, first a stored 0 whose read must pull the skewed
inverter's output through 50% before SAE falls through 50%, then a stored 1
whose read must keep that output below the switching point of the sense mux
and latch while the other cells of the column leak onto BL. Unlike the rows
above, these figures come from `signoff sim signoff/ottram.toml read_window
--corner X --samples 30 -j 2`, run once at each corner, not from a whole
sign-off run. The table below gives the worst of 30 samples at each corner,
with the bitline wire at the 20 fF estimate; both reads were captured right
by the kit flop in every sample.

| Corner | Setup margin, worst (sample) | Hold margin, worst (sample) |
|---|---|---|
| tt | 1.65 ns (21) | 520 mV (4) |
| ss | 3.89 ns (21) | 467 mV (28) |
| ff | 0.98 ns (12) | 573 mV (28) |
| sf | 4.07 ns (21) | 469 mV (4) |
| fs | 1.82 ns (21) | 466 mV (23) |

The same bench, run outside CI with `--at bitline_wire=24f` at ff and
`--at bitline_wire=16f` at ss, gives 0.90 ns (sample 21) and 467 mV at ff,
and 4.02 ns (sample 21) and 467 mV at ss, with both reads right in every
sample. The switching point is 0.35 of VDD, the lowest that the
latch_switch block bench found over five corners and 30 samples each; the
hold margin uses that one share at every corner, so it is low by up to
0.38 of VDD where the latch switches higher (0.73 of VDD at ss).
The table above predates the three-tap write phases (design notes 3.3),
which changed the sequencer after that run. Since then the benches below
were run with `signoff sim`, not yet in a whole sign-off run; the others
(checkerboard, pattern with its ordering rows, read, hold) have not been
run again. The
write_window bench writes one cell 0 and then 1 through the sequencer's own
windows; its rows of the project's own hold the margin from the rising
stored node at 90% of VDD to the fall of its write line at zero or more,
and the cell's data after its cycle and the read after it.

| Row | Limit | Result, worst of 30 samples | Bench, corners | Status |
|---|---|---|---|---|
| Write 0 inside the WLA window | at least 0 ns | 0.25 ns (ff, sample 22); tt 0.42, ss 1.52, sf 0.92, fs 0.61 | write_window, all five | met |
| Write 1 inside the WLB window | at least 0 ns | 0.33 ns (ff, sample 2); tt 0.56, ss 1.77, sf 1.22, fs 0.76 | write_window, all five | met |
| Cell holds after write 0, after write 1 | 1 | 1 in every sample, 8 checks a sample | write_window, all five | met |
| Half-select excursion | at most 10% of VDD | 6.4% worst (fs); 5.3 tt, 5.0 ss, 4.7 ff, 5.4 sf | half_select, all five | met |
| Supply current, writes and reads at 20 MHz | at most 50 uA | 55.3 uA (53.2 before) | power, tt | missed, on the open list |

The power split (a trial deck with one supply for each block, tt, run
before the benches' step cap) is
sequencer 12.7 uA, row decoder 18.5, column driver 6.2, column I/O 13.5,
sense 2.6 and array 0.2 uA. The decoder's share is mostly VLOW, which
swings the VVSS of all 16 rows on every write.

Each run's time is ngspice's own elapsed total in the same sign-off run.
Every run has one thread and a core of its own, so it stands for the CPU
time.

| Bench | Corners and samples | Time a run |
|---|---|---|
| checkerboard | tt | 37 min |
| pattern | five corners, and ss at 1.2 V | 19 to 24 min |
| half_select | five corners | 2.5 to 3.7 min |
| read | ss | 1.6 min |
| hold | ff | 1.2 min |
| power | tt | 4.8 min |
| write | ss, 30 samples | 18 s a sample |
| read_window | five corners, 30 samples each | 45 to 60 s a sample, about 130 CPU minutes in all (signoff sim, not the sign-off run) |
| write_window | five corners, 30 samples each (`signoff sim`) | 1.6 to 2.7 min a sample |
| rsnm, drv | five corners (rsnm 30 samples each) | a few seconds |

The whole sign-off, six runs at a time on the 8 cores, takes about
52 minutes, over the 30 minutes aimed at: the checkerboard alone is
37 minutes. That run was made before the read_window rows were added; their
150 runs add about 130 CPU minutes, some 17 minutes on the 8 cores, and a
whole sign-off run with them has not been made yet.

## 4. Using it

Two tools come from the machine, not from this repository: the kit under
`$PDK_ROOT` (sky130A) with ngspice and Yosys, and `signoff`, the sign-off
command that judges every row of the specification. Only a run whose last
line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed is on the open list, signoff/pending, which CI prints.

    make sim          # the checkerboard at typical, the macro's main job
    bash .ci/run      # builds from source, runs the tests and the whole sign-off

`make test` runs the project's own tests (pytest; numpy, scipy and pytest
are in requirements.txt). `make all` synthesises the sequencer and writes
the bench stimuli into build/. While designing, one bench at one corner runs
with `signoff sim signoff/ottram.toml BENCH --corner tt`, and `make blocks
CORNER=ss` prints every figure of the five block benches (sequencer, column
I/O, sense, row decoder, column driver) and of the sense latch's switching
point (latch_switch) through benches/blocks.toml, a configuration for
`signoff sim` alone that CI does not run.

## 5. Files

The repository is laid out as follows.

| path | contents |
|---|---|
| spice/ | one block a file: sedf10t, array16x16 and wires (generated), colio, sense, rowdec, coldrv, the macro top ottram |
| rtl/ | the sequencer |
| benches/ | one ngspice deck a bench; fixture.spice holds the macro with its kit input buffers and capture flops; blocks.toml runs the block benches |
| scripts/ | generators of the array, wire loads, write and read-window benches, vectors and stimuli; sequencer synthesis and netlist |
| tests/cases/ | the vector files of the macro benches (generated by scripts/patterns.py) |
| signoff/ | the sign-off configuration, the locked limits and the open list |
| doc/ | design review and design notes |
