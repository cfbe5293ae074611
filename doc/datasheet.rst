.. ----------------------------------------------------------------------------
.. datasheet.rst  Ottram 256-bit SRAM macro datasheet
.. ----------------------------------------------------------------------------

==========================================
Ottram 256-bit SRAM macro, SKY130
==========================================

1. Description
==============

Ottram is a 256-bit (64 words of 4 bits) bit-interleaved SRAM macro on the
SKY130 process, built from the single-ended, read-decoupled SEDF10T cell
with data-aware write assist ("A data-aware write-assist 10T SRAM cell with
bit-interleaving capability"). It runs from one supply of 1.35 to 1.65 V,
0 to 70 C, at 20 MHz, and serves as the always-on data memory of a
battery-powered sensor chip.

Every analog block is a hand-written SPICE subcircuit on the kit's
nfet_01v8 and pfet_01v8. The access sequencer is SystemVerilog, synthesised
to sky130_fd_sc_hd and simulated as the kit's transistor cells inside the
macro, so every window of an access comes from real gate delays. Each word
is written in two phases inside one access: WLA writes the zeros while
every other row's virtual ground (VVSS) is held low, then WLB writes the
ones. Column half-select is therefore safe, and the four words of a row are
interleaved bit by bit.

Each figure in this datasheet carries one of these tags.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Tag
     - Meaning
   * - extracted
     - transistor simulation with the drawn 16 x 16 array's Magic extraction,
       the periphery on its schematic with the estimated runs from the
       array's edge (spice/wires.spice)
   * - drawn cells, extracted loads
     - transistor simulation in which every cell that the bench draws is the
       drawn cell's extracted devices and wiring, and its lumped lines carry
       the loads read from the extraction (benches/extracted_loads.py); the
       periphery on its schematic
   * - schematic
     - transistor simulation of the schematic; the cell's junctions are
       those of the drawing (named drawn junctions); for the sequencer, its
       RTL or its synthesised gate netlist
   * - extracted (flow)
     - the sequencer's routed layout from the OpenROAD flow, timed with its
       extracted wire parasitics
   * - model
     - the numpy and scipy model of section 6, with its parameters from block
       simulations made in the same run

2. Block diagram
================

The macro is made of six blocks.

::

    CLK RST_N ADDR[3:0] WSEL[1:0] WE DIN[3:0]
      |    |      |         |      |     |
    +-v----v------v---------v------v-----v--------------+
    | ottram_seq: input flops, start/write flops,       |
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

The blocks are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 22 62

   * - Block
     - Source
     - Function
   * - ottram_seq
     - rtl/ottram_seq.sv
     - input registers, self-resetting start and write flops, a chain of ten
       kit delay taps, one kit gate a window
   * - rowdec
     - spice/rowdec.spice
     - 2-to-4 predecoders, final decode gated by WLEN, WL drivers, one VVSS
       driver a row (low for the accessed row, low for every row under VLOW)
   * - coldrv
     - spice/coldrv.spice
     - data-aware write lines, WLA = WENA.SEL.~D and WLB = WENB.SEL.D
   * - array16x16
     - layout/array16x16.py
     - 16 rows of 16 SEDF10T cells, drawn, its own supply VDDA and VSSA
   * - colio
     - spice/colio.spice
     - one a column: bitline precharge PMOS and pull-down NMOS
   * - sense
     - spice/sense.spice
     - one a bit: four skewed inverters, a 4:1 transmission-gate mux, a latch
       transparent while SAE is high, the output buffer

3. Ports
========

The macro's ports are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Function
   * - CLK
     - in
     - an access starts on the rising edge; stopped low for hold
   * - RST_N
     - in
     - asynchronous reset of the sequencer, low clears every window
   * - ADDR[3:0]
     - in
     - row
   * - WSEL[1:0]
     - in
     - word of the row
   * - WE
     - in
     - 1 for a write, 0 for a read
   * - DIN[3:0]
     - in
     - write data
   * - DOUT[3:0]
     - out
     - read data, valid before the next rising edge and held until the next
       read
   * - VDD, VSS
     - supply
     - periphery and sequencer
   * - VDDA, VSSA
     - supply
     - the array alone, tied to VDD and VSS on the chip

4. Operation
============

4.1 Access
----------

ADDR, WSEL, WE and DIN are registered on the rising edge of CLK, which also
sets the start flop. Every window of the access then opens and closes on a
rising tap of the sequencer's delay chain, and tap 10 clears the start and
write flops, so an access never lasts longer than the chain, whatever the
clock's high time. A tap takes 0.79 ns at tt, 1.75 ns at ss, 0.49 ns at
ff and 4.45 ns at ss and 1.2 V (tap_ns of the sequencer's block bench, kit
cells with 10 and 15 fF loads; sim runs of design notes 11.2). Between accesses every bitline is held low (WPD high), the
precharge is off, every VVSS is high and the sense latch holds the last
read.

A read precharges the four bitlines of its word from the start to tap 2,
lets them float, opens WL from tap 3 to tap 8 and the sense latch (SAE)
from tap 3 to tap 7, and pulls the word's bitlines low again at tap 10. A
stored 0 turns the cell's read buffer on and discharges BL through the
row's VVSS driver; the skewed inverter, whose trip point sits high, turns
that fall into a rising output, which the mux passes to the latch.

A write keeps every bitline low. VLOW pulls every VVSS low from tap 0 to
tap 5, WENA writes the zeros of the word from tap 1 to tap 4 while no
half-selected cell can carry a read current, and WENB writes the ones from
tap 6 to tap 9 with the other rows' VVSS back high. WL is open from tap 1
to tap 10.

4.2 Timing diagram
------------------

The windows of one write and one read, in taps of the delay chain from the
start flop's rise, are drawn below (PRE_B and WPD are active low).

::

   tap         0    1    2    3    4    5    6    7    8    9    10
   write
   VLOW   _____/""""""""""""""""""""""""\_____________________________   tap 0 to 5
   WENA   __________/""""""""""""""\__________________________________   tap 1 to 4
   WENB   ___________________________________/""""""""""""""\_________   tap 6 to 9
   WLEN   __________/""""""""""""""""""""""""""""""""""""""""""""\____   tap 1 to 10
   PRE_B  """"""""""""""""""""""""""""""""""""""""""""""""""""""""""""   precharge off
   WPD    """"""""""""""""""""""""""""""""""""""""""""""""""""""""""""   every bitline held low
   read
   PRE_B  """""\_________/""""""""""""""""""""""""""""""""""""""""""""   read word: precharge 0 to 2
   WPD    """""\_________________________________________________/""""   read word: pull-down off 0 to 10
   WLEN   ____________________/""""""""""""""""""""""""\______________   tap 3 to 8
   SAE    ____________________/"""""""""""""""""""\___________________   tap 3 to 7

Five orderings must hold at every corner, and each is a row of section 5.2:
the read word's precharge is off before WL rises, every other row's VVSS is
back above 90% before WLB rises, WLB falls before WL, SAE closes the latch
before WL falls, and WL of a read falls before its bitlines are pulled low.

4.3 Hold and reset
------------------

Hold is the clock stopped low with RST_N high: every WL, WLA and WLB is
low, every VVSS high and every bitline low, so the array draws only its
leakage. The array is then fed by VDDA and by the 16 VVSS lines that rowdec
holds high from VDD. The current of a VVSS line runs through the read
buffers (M10, X, M9) into the bitlines and the column I/O's pull-downs, or
through the cells into VSSA, so the current out of VSSA alone reads about
11% low at ff. The hold row counts VDDA and the VVSS lines. RST_N low
clears the sequencer's registers and the start and write flops at once,
which closes every window.

5. Electrical characteristics
=============================

The rows below are every row of the Ottram specification and the
project's own rows, each with its limit, its value, its corner, the run
that made it and its tag (section 1). Corners are those of the
specification: tt 1.5 V 27 C, ss 1.35 V 0 C, ff 1.65 V 70 C, sf 1.35 V
0 C and fs 1.35 V 70 C. The runs that made the figures:

* CI-1225: the whole ``bash .ci/run`` in a fresh clone of revision
  db82685 on 25 December 2026 (91 minutes, SIGNOFF PASS
  for the array and SIGNOFF OPEN for the macro, with the
  column driver fault open in signoff/pending), which ran ``signoff run
  -j 6 signoff/array.toml`` and ``signoff run -j 6 signoff/ottram.toml``;
  README section 3 gives its times. The run before it, of revision
  4122825, gave the same figures wherever both printed one. The run after
  it, CI-1226 of revision aee8c62 on 26 December 2026 (81 minutes), with
  the bench starts held by switches, gave the same worst figure for every
  row; README section 3 marks the few figures at single corners that
  moved.
* sim: ``signoff sim signoff/ottram.toml BENCH --corner C`` of the bench
  named, for what the sign-off does not run; signoff prints such a run as
  "not a sign-off". The design notes name each one's revision.
* sim-1225: runs of an earlier session of 25 December 2026 for the hold
  split and the model's tables: ``signoff sim`` of the hold bench at ff,
  of array_hold at tt and ss, of the model bench at the five corners and
  of the sequencer bench (seq, ``benches/blocks.toml``) at tt, ss, ff and
  ss at 1.2 V, before the schematic cell took the drawn junctions.

5.1 Specification rows
----------------------

.. list-table::
   :header-rows: 1
   :widths: 24 11 27 10 14 14

   * - Parameter
     - Limit
     - Value
     - Corner
     - Run, bench
     - Tag
   * - Checkerboard, 64 words at 20 MHz
     - 0 bit errors
     - 0 of 256 bits
     - tt
     - CI-1225, checkerboard
     - extracted
   * - Pattern, both polarities
     - 0 bit errors
     - 0 of 152 bits at each corner
     - all five
     - CI-1225, pattern
     - extracted
   * - Half-select excursion
     - at most 10% of VDD
     - 8.57% worst; tt 8.25, ff 7.77, sf 8.21, fs 8.29
     - ss worst
     - CI-1225, half_select
     - extracted
   * - Read SNM at 1.35 V, 30 samples
     - at least 250 mV
     - 453.9 mV worst (sample 18); tt 529.8, ss 519.6, ff 543.5,
       fs 578.3
     - sf worst
     - CI-1225, rsnm
     - schematic (drawn junctions)
   * - Write time 0, 30 samples
     - at most 4 ns
     - 2.98 ns (sample 24)
     - ss
     - CI-1225, write
     - drawn cells, extracted loads
   * - Write time 1, 30 samples
     - at most 4 ns
     - 2.82 ns (sample 27)
     - ss
     - CI-1225, write
     - drawn cells, extracted loads
   * - Read access, CLK to DOUT
     - at most 12 ns
     - 10.12 ns; VVSS drop 14 mV
     - ss
     - CI-1225, read
     - extracted
   * - Hold leakage, array supply (VDDA and VVSS) / 256
     - at most 3 nA/bit
     - 0.034 nA/bit; out of VSSA alone 0.030 and a lone cell
       0.028 / 0.039 nA; the whole macro (VDD and VDDA)
       0.45 nA/bit after a read of 0x5 from row 12, word 1, with the
       inputs held at that read's values; the periphery's standby
       depends on the last access and the input levels, so this figure
       is not a bound
     - ff
     - CI-1225, hold
     - extracted
   * - Supply current, writes and reads at 20 MHz
     - at most 50 uA
     - 45.2 uA
     - tt
     - CI-1225, power
     - extracted
   * - Model read access against the transistors
     - within 15%
     - 4.64% worst; tt 4.48, ss 4.35, ff 4.12, fs 4.18
     - sf worst
     - CI-1225, model
     - model against extracted
   * - Sequencer bench (cocotb, RTL)
     - 0 failures
     - 0 in 11,435 checks of 210 accesses, 1,630 window edges
     - none (logic)
     - CI-1225, seq_bench
     - schematic (RTL)
   * - Reset test (Icarus)
     - 0 unknown outputs
     - 0 of 50 output bits read
     - none (logic)
     - CI-1225, seq_reset
     - schematic (gate netlist)
   * - Flow: route violations
     - 0
     - 0
     - one routed layout
     - CI-1225, flow
     - extracted (flow)
   * - Flow: setup and hold slack, 5% derate
     - at least 0 ns
     - setup 1.37 ns, hold 2.68 ns
     - ss_n40C_1v35
     - CI-1225, flow
     - extracted (flow)
   * - Flow: setup and hold slack, 5% derate
     - at least 0 ns
     - setup 3.84 ns, hold 0.56 ns
     - ff_n40C_1v65
     - CI-1225, flow
     - extracted (flow)
   * - Retention voltage (stretch)
     - at most 0.55 V
     - 0.35 V worst; tt 0.15, ss 0.30, ff 0.125, fs 0.25
     - sf worst
     - CI-1225, drv
     - schematic (drawn junctions)
   * - Pattern at 1.2 V (stretch)
     - 0 bit errors
     - 23 of 152 bits wrong (missed; the stretch row gates
       nothing)
     - ss at 1.2 V
     - CI-1225, pattern
     - extracted

The drawn array alone (CI-1225, ``signoff run signoff/array.toml``,
SIGNOFF PASS) has zero DRC errors in KLayout and Magic and
matches its schematic in LVS. In hold, with every line at the macro's hold
level through a driver of its own and the bitlines low, it draws
0.029 nA/bit at ff (CI-1225, array_hold), and 0.0087 at tt and 0.0073
at ss (sim-1225), from VDDA and its VVSS lines.

5.2 Orderings, crossings and windows (the project's own rows)
-------------------------------------------------------------

Each margin is taken in the macro or through the sequencer's own windows
at that corner; the value is the worst corner's, with the others after it.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 10 10 10

   * - Parameter
     - Limit
     - Value, ns unless named
     - Corner
     - Run, bench
     - Tag
   * - Read precharge off before WL rises
     - at least 0
     - 1.06; tt 1.66, ss 3.32, sf 3.14, fs 2.01
     - ff worst
     - CI-1225, order
     - extracted
   * - Other rows' VVSS above 90% before WLB rises
     - at least 0
     - 0.29; tt 0.53, ss 1.29, sf 1.23, fs 0.72
     - ff worst
     - CI-1225, order
     - extracted
   * - WLB falls before WL
     - at least 0
     - 0.71; tt 1.11, ss 2.39, sf 2.28, fs 1.36
     - ff worst
     - CI-1225, order
     - extracted
   * - SAE closes the latch before WL falls
     - at least 0
     - 0.94; tt 1.38, ss 2.72, sf 2.53, fs 1.70
     - ff worst
     - CI-1225, order
     - extracted
   * - WL of a read falls before its bitlines are pulled low
     - at least 0
     - 0.63; tt 1.06, ss 2.71, sf 2.57, fs 1.27
     - ff worst
     - CI-1225, order
     - extracted
   * - Half-select excursion at 1.65 V
     - at most 10% of VDD
     - 8.84% at ss, 0 C; 8.14% at fs, 70 C
     - ss and fs at 1.65 V
     - CI-1225, half_select
     - extracted
   * - Read of 0: latch node through 0.73 VDD before the
       latch's own enable falls through 90%, 30 samples
     - at least 0
     - 0.83 (sample 3); tt 1.35, ss 3.57, sf 3.48, fs 1.56
     - ff worst
     - CI-1225, read_window
     - drawn cells, extracted loads
   * - Read of 1: BL above the sample's own inverter trip
       when the latch's own enable has fallen through 10%,
       30 samples
     - at least 0 mV
     - 387 mV (sample 8); tt 604, ss 550, ff 638, sf 667
     - fs worst
     - CI-1225, read_window
     - drawn cells, extracted loads
   * - Each read's windows closed before the next edge,
       30 samples
     - at least 0
     - 6.29 (sample 18); tt 8.98, ss 29.6, sf 30.9, fs 38.9
     - ff worst
     - CI-1225, read_window
     - drawn cells, extracted loads
   * - Both reads captured right, 30 samples
     - 0 bit errors
     - 0 in all 150 samples
     - all five
     - CI-1225, read_window
     - drawn cells, extracted loads
   * - Write 0: QB at 90% before WLA falls through 50%,
       30 samples
     - at least 0
     - 0.14 (sample 5); tt 0.29, ss 1.47, sf 0.61, fs 0.55
     - ff worst
     - CI-1225, write_window
     - drawn cells, extracted loads
   * - Write 1: Q at 90% before WLB falls through 50%,
       30 samples
     - at least 0
     - 0.18 (sample 12); tt 0.35, ss 1.49, sf 0.60, fs 0.57
     - ff worst
     - CI-1225, write_window
     - drawn cells, extracted loads
   * - WL of each write fallen before the held state is
       watched, 30 samples
     - at least 0
     - 3.94 (sample 18); tt 6.43, ss 26.8, sf 28.1, fs 36.3
     - ff worst
     - CI-1225, write_window
     - drawn cells, extracted loads
   * - Written 0 and written 1 held over the last 2 ns of
       their periods, 30 samples
     - 1
     - 1 in all 150 samples, each write
     - all five
     - CI-1225, write_window
     - drawn cells, extracted loads

Below 1.35 V at ss the pattern bench (extracted, sim runs of an earlier
revision with the step capped at 0.25 ns, ``--at vdd=1.25,1.3``) read
every bit right at 1.3 V and at 1.25 V; at 1.2 V it
reads 23 of 152 wrong (CI-1225, the stretch row): the macro works at ss
down to 1.25 V at 20 MHz.

6. Model
========

The model (model/ottram_model.py, numpy and scipy) gives read access and
the margins of a bit in sigma against supply from 1.2 to 1.65 V. Its bench
(benches/model.py, the ``model`` command bench of signoff/ottram.toml)
runs, at one corner, the block simulations that give every parameter,
then the model, then the extracted macro's read that the model is judged
against, all in the same run folder. Every figure of this section is
tagged model unless named otherwise, and comes from the model bench's
runs at the five corners in sim-1225 (section 5), made before the
schematic cell took the drawn junctions; the model row of CI-1225, with
the cell's junctions as drawn, agrees within 4.12 to 4.64% at the five
corners (section 5.1).

The model is stated here as it is. Its read access is a sum of four
terms, and three of them are delays measured in transistor transients,
not predicted: the clock to WL alone, t_clk_to_wl, is the sequencer's and
row decoder's measured delay and makes 83 to 87% of the access at each
corner's own supply (84% at tt, 85% at ss). Its only equation is the
bitline term, 2.5 to 4.2% of the access, so the agreement with the
transistors within 5.5% (section 6.2) shows that the measured delays add
up, and says little about the equation: a bitline term off by a factor
of two would still pass the 15% row. A model that predicts the access
from characterised block parameters (a tap's delay against supply, the
decode, the bitline or a replica, the sense) is not built yet.

6.1 Equations
-------------

Read access is the sum of four terms::

    t_access = t_clk_to_wl + t_bl + t_sense + t_out
    t_bl     = C_BL * (V_pre - V_trip) / I_read
    I_read   = (V_pre - V_trip) / integral(dV / I_cell(V), V_trip .. V_pre)

* t_clk_to_wl (measured): CLK at the macro's kit input buffer to WL at
  50%, from a transient of a read of row 6 through the sequencer's kit
  cells and rowdec, with the line loads of the extraction.
* C_BL: the bitline's wiring from the extracted array (12.85 fF) plus the
  charge of its 16 cells, column I/O and skewed inverter, weighed by
  ramping a bitline over the swing in the same deck.
* V_pre: BL when WL rises (above VDD, as WL's rise couples it up); V_trip:
  the skewed inverter's input at which its output crosses VDD/2 (DC sweep).
* I_cell(V): a cell storing 0 read through a rowdec row, four cells on the
  row's VVSS driver as in a read of a word, so the VVSS drop is in the
  current (DC sweep of BL). I_read is the mean over the swing that makes
  C_BL * dV / I_read the exact discharge time of a fixed capacitance.
* t_sense (measured): BL at V_trip to the latch's output at 50%; t_out
  (measured): the latch to DOUT at 50%, with the capture flop's input as
  load (a sense block transient).

A bit has three margins, each taken over mismatch samples and quoted as
its distance from zero in sigma, z = mean / sigma, with its sample count:

* Read margin, 32 samples of the cell and the skewed inverter (their
  I_cell and V_trip): SAE's close minus the time the inverter's output
  crosses 50%, t_clk_to_wl + t_bl + t_skew. The sense noise adds its
  timing spread, sigma_noise = v_noise / (dV_BL/dt at V_trip), in
  quadrature.
* Write margins, 16 cells written 0 and 16 written 1 through coldrv with
  mismatch: the write line's 50% fall minus the stored node's 90% rise.
  The write windows are placed on the tap period that the read's SAE
  window gives (tap 3 to 7), at the taps of section 4.2; the sequencer
  itself carries no mismatch.

n samples resolve a tail down to about 1/(n + 1), that is 1.88 sigma for
32 samples and 1.56 sigma for 16. Beyond that a failure probability is
only given as the bound the samples allow: with none of n samples
failing, below 1 - 0.05^(1/n) at 95% confidence (Clopper-Pearson), 8.9%
for 32 samples and 17% for 16. The bench prints each margin's z, its
failing samples and that bound at every supply.

Sense noise is an estimate: the output noise of the skewed inverter from
``.noise`` (1 kHz to 10 GHz, KLU off for that run) with its input at the
trip point, divided by its gain there, as input-referred rms volts.

6.2 Parameters and agreement at each corner
-------------------------------------------

At each corner's own supply (sim-1225, model), the terms, the model's sum and
the extracted macro's read access (a read of row 6 after reset, every DOUT
falling, the worst of the four bits; tagged extracted) are given below.

.. list-table::
   :header-rows: 1
   :widths: 8 8 11 8 9 8 10 12 10

   * - Corner
     - VDD (V)
     - t_clk_to_wl (ns)
     - t_bl (ns)
     - t_sense (ns)
     - t_out (ns)
     - model (ns)
     - extracted (ns)
     - error (%)
   * - tt
     - 1.50
     - 3.926
     - 0.194
     - 0.382
     - 0.176
     - 4.677
     - 4.948
     - 5.47
   * - ss
     - 1.35
     - 8.780
     - 0.303
     - 0.853
     - 0.334
     - 10.270
     - 10.708
     - 4.09
   * - ff
     - 1.65
     - 2.574
     - 0.127
     - 0.208
     - 0.109
     - 3.017
     - 3.058
     - 1.33
   * - sf
     - 1.35
     - 7.767
     - 0.222
     - 0.665
     - 0.298
     - 8.952
     - 9.309
     - 3.83
   * - fs
     - 1.35
     - 5.101
     - 0.258
     - 0.516
     - 0.253
     - 6.127
     - 6.367
     - 3.78

The bitline parameters behind t_bl are given below, with the sense noise
estimate.

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 12 12 14 14 14

   * - Corner
     - C_BL (fF)
     - I_read (uA)
     - V_pre (V)
     - V_trip (V)
     - VVSS drop at trip (mV)
     - BL time in the sense block (ns)
     - sense noise, estimate (uV rms)
   * - tt
     - 20.84
     - 79.2
     - 1.549
     - 0.813
     - 21.9
     - 0.293
     - 182
   * - ss
     - 21.13
     - 45.2
     - 1.378
     - 0.729
     - 15.6
     - 0.511
     - 132
   * - ff
     - 20.95
     - 120.8
     - 1.688
     - 0.957
     - 32.7
     - 0.185
     - 260
   * - sf
     - 20.43
     - 72.7
     - 1.378
     - 0.589
     - 17.0
     - 0.407
     - 149
   * - fs
     - 21.02
     - 41.0
     - 1.410
     - 0.907
     - 16.9
     - 0.381
     - 181

The model's t_bl is 31 to 46% shorter than the bitline's time from WL at
50% to V_trip in the sense block's own transient (the column "BL time in
the sense block"): the term takes the full read current from WL's 50%
point, while WL is still rising and VVSS still falling. It is 2.5 to 4.2%
of the access, which is why the access still agrees within 5.5%. The
measured clock to WL (the input buffer, the start flop, three taps of the
delay chain and rowdec) is 83 to 87% of the access at each corner's own
supply.

6.3 Predictions against supply
------------------------------

The model's read access (ns) at each corner's process and temperature,
swept in supply, is given below (sim-1225, model); section 8 draws it
with its measured clock to WL. The clock to WL is 82 to 90% of every
entry.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - 1.20 V
     - 1.35 V
     - 1.50 V
     - 1.65 V
   * - tt
     - 12.13
     - 7.01
     - 4.68
     - 3.70
   * - ss
     - 21.85
     - 10.27
     - 6.54
     - 4.56
   * - ff
     - 7.80
     - 5.22
     - 3.72
     - 3.02
   * - sf
     - 21.55
     - 8.95
     - 5.58
     - 4.03
   * - fs
     - 9.25
     - 6.13
     - 4.44
     - 3.50

At 1.2 V, below the specification's range, the model puts the read access
at ss and sf at about 22 ns: past the 12 ns limit, inside the 50 ns cycle
of 20 MHz. The pattern bench's wrong bits at ss and 1.2 V (section 5.1)
are not in the model. The sequencer bench there shows the delay chain's
last tap falling only 0.04 ns before the next clock edge (a tap is
4.45 ns; design notes 11.2), so the start flop is released just after
that edge and the access it starts is dropped.

The worst margin of a bit, in sigma, is given below (sim-1225, model;
the read margin over 32 samples, the write margins over 16). No sample
failed at any corner or supply, so from the samples alone each margin's
failure probability is below 8.9% (read) or 17% (write) at 95%
confidence. Every z lies far beyond the 1.56 to 1.88 sigma that the
samples resolve, so no smaller probability is claimed for it.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - 1.20 V
     - 1.35 V
     - 1.50 V
     - 1.65 V
   * - tt
     - 18.3 (write 1)
     - 17.6 (write 0)
     - 11.8 (write 0)
     - 6.4 (write 0)
   * - ss
     - 26.2 (write 1)
     - 24.9 (write 0)
     - 21.6 (write 0)
     - 17.0 (write 1)
   * - ff
     - 21.1 (write 1)
     - 14.8 (write 1)
     - 10.1 (write 0)
     - 13.2 (write 1)
   * - sf
     - 16.0 (write 1)
     - 10.4 (write 1)
     - 13.2 (write 1)
     - 6.4 (write 1)
   * - fs
     - 17.7 (write 1)
     - 22.9 (write 1)
     - 14.9 (write 1)
     - 19.8 (write 1)

The write margins set every entry; the read margins lie 91 to 640 sigma
from zero, since their spread (6 to 49 ps) is small against SAE's window.
The model's write margins are pessimistic. The write_window bench at tt
and 1.65 V (``signoff sim ... write_window --corner tt --at vdd=1.65``,
30 samples, schematic with extracted line loads) gives a write-0 margin
of 0.347 ns at worst and 0.432 ns on average, against the model's mean of
0.142 ns, and 0.349 ns at worst for write 1 (model 0.197 ns); every
sample was written and held. The model places each write window on the
tap period that the read's SAE window shows, with ideal edges through kit
buffers, and misses the later close of the sequencer's own WENA and WENB
gates (design notes 9.4).

7. Area
=======

The macro's area is given block by block below. Only the array and the
sequencer are drawn; the rest is an estimate, labelled as one.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Block
     - Area (um2)
     - Source
   * - array16x16
     - 3,594
     - drawn: 60.48 x 59.42 um with its tap columns, the cell 3.51 x 3.68 um
       (layout/array16x16.py; CI-1225, signoff/array.toml DRC and LVS clean)
   * - ottram_seq
     - 2,178
     - routed by the OpenROAD flow (CI-1225, flow): die 2,177.6 um2, core
       1,726.7 um2, 69 cells of 743.2 um2
   * - rowdec, coldrv, 16 colio, 4 sense
     - 2,465, estimate
     - not drawn: 926 devices with 1,228.9 um of gate, at the drawn cell's
       2.006 um2 per um of gate (scripts/area_estimate.py); rowdec 1,342,
       coldrv 855, colio 53, sense 216
   * - macro
     - 8,237, estimate
     - the sum of the three, without the wiring between blocks

The estimate of the periphery assumes it packs as densely as the cell,
whose devices are minimum-size and share their diffusions; the row
decoder's and column driver's wider drivers and their wells will pack
less densely, so the figure is a floor rather than a bound.

.. figure:: array16x16_layout.png
   :width: 60%

   The drawn 16 x 16 array (extracted in every macro bench).

.. figure:: seq_layout.png
   :width: 50%

   The sequencer routed by the OpenROAD flow for sky130hd.

8. Curves
=========

The curves are drawn by scripts/datasheet_plots.py (``make curves
RUN=FOLDER``) from the printed figures of the model bench at the five
corners and the butterfly sweeps of the rsnm bench; the script writes the
PNG files of doc/. The model curves were drawn from the model bench's
sim-1225 runs, the butterfly from CI-1224 (the same seeds drew it again
unchanged from rsnm runs at tt and sf on 25 December 2026), before the
schematic cell took the drawn junctions, which left the read SNM and the
retention voltage where they were (design notes 10.1).

.. figure:: read_access.png
   :width: 70%

   Read access against supply (sim-1225): the model at each corner's
   process and temperature (lines, model; dots at the four supplies run),
   its measured clock to WL (dashed, a transistor transient of the
   sequencer and rowdec), and the extracted macro at the corner's own
   supply (circles, extracted). The dotted line is the 12 ns limit, which
   the specification sets at ss and 1.35 V.

.. figure:: bit_failure.png
   :width: 70%

   Worst margin of a bit in sigma against supply (sim-1225, model; the
   four supplies run are marked, the lines only join them). The grey lines
   are the sampled ranges, 1.88 sigma for the read's 32 samples and 1.56
   sigma for the writes' 16; above them the samples only bound the
   failure probability (section 6.3).

.. figure:: butterfly.png
   :width: 50%

   Read butterfly at 1.35 V, the worst mismatch sample at tt and at sf
   (schematic cell, rsnm bench), under read bias: WL high, BL at VDD,
   VVSS low, WLA and WLB low.

The array's layout is drawn in section 7.
