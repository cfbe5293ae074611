.. ----------------------------------------------------------------------------
.. design_review.rst  review findings of the plan and the runs that settle them
.. ----------------------------------------------------------------------------

==============================
Ottram design review
==============================

The plan was reviewed twice by reading it against the specification and the
SEDF10T cell of "A data-aware write-assist 10T SRAM cell with
bit-interleaving capability". Neither review simulated anything. Every
finding below is settled by a run of the project, named in the last column.
Figures marked extracted come from the whole sign-off run in CI
(``signoff run -j 6 signoff/ottram.toml``), with the drawn array's
extraction in every macro bench and the periphery on its schematic; figures
marked schematic come from earlier runs with the schematic array and the
estimated wire loads.

1. Findings
===========

The table gives each failing case, its severity, the fix and the run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run and result
   * - F1
     - A write raises WLA on a column; a cell of another row on it stores
       Q = 1, its power gate is off, and M8 joins the floating Q to X near
       0 V. Q drops by C_X/C_Q of X's swing.
     - serious
     - Pull-down NMOS at L = 1.0 um puts about 7 fF of gate on each stored
       node, C_Q/C_X about 13 (design notes 1.1). The line driver keeps
       its weak pull-up: with the present cell a faster one raised the
       drop at ss and fs (design notes 1.4).
     - half_select bench, every corner, from a DC hold state and after
       accesses, WLA and WLB columns, stored 0 and 1, and the row-half-
       selected cells of each written row. Met: worst 6.0% of VDD at fs
       (4.9 tt, 5.9 ss, 4.4 ff, 4.4 sf), schematic. With the three-tap
       write phases (``signoff sim``, not a whole sign-off run): 6.4% at
       fs (5.3 tt, 5.0 ss, 4.7 ff, 5.4 sf). Extracted, with the per-word
       precharge: 8.22% at ss (7.55 tt, 6.84 ff, 6.93 sf, 5.58 fs); the
       drawn X node is 1.82 fF against 1.28 fF (design notes 6.2).
   * - F2
     - Same column, other row, stored Q = 0, VVSS high: VVSS - M10 - X - M8 -
       Q drives Q up against the pull-down.
     - serious
     - Removed by the two-phase write (case 1 of section 2): every VVSS is
       low while WLA is high, so X sits at ground on a stored 0.
     - half_select bench, every corner (cells of WLA columns storing 0),
       the same run as F1. Met.
   * - F3
     - At clock fall the precharge, WL, WLA/WLB and SAE all follow one
       edge; the precharge can push a just-written Q = 0 through M9 and M8,
       and the latch can take a rising BL.
     - serious
     - Every access edge is self-timed from the rising clock edge by a
       chain of kit delay cells (clkdlybuf4s50, instantiated by name), and
       each window opens and closes on separate taps in a fixed order.
     - pattern bench prints the margins at every corner, and the
       project's own rows hold each at zero or more. Met: smallest at ff,
       precharge off to WL rise 0.87 ns, WLB fall to WL fall 0.55 ns, WL
       fall to precharge on 0.23 ns, SAE close to WL fall 0.81 ns; at ss
       2.6, 2.0, 0.9 and 2.9 ns. Schematic. With the per-word precharge
       (F9), extracted, smallest at ff: precharge off to WL rise 1.06 ns,
       VVSS back to WLB rise 0.36, WLB fall to WL fall 0.71, SAE close to
       WL fall 1.05, WL fall to the bitlines' pull-down 0.36 ns.
   * - F4
     - Hold current taken at the array VDD alone misses the BL and VVSS
       paths that return through the array ground.
     - serious
     - The array has its own VDDA and VSSA; the hold figure is the current
       out of VSSA over the last microsecond of a 4 us clock-stopped
       transient, divided by 256.
     - hold bench at ff prints leak_na_per_bit and, beside it, the lone
       cell's cell_leak_na. Met: 0.032 nA/bit out of VSSA, 0.032 nA for
       the lone cell, schematic; 0.031 nA/bit extracted. The drawn array
       alone (array_hold) gives 0.029 nA/bit.
   * - F5
     - A read of a row whose 16 cells all store QB = 1 sinks 16 read
       currents through one VVSS driver; an undersized driver lifts VVSS.
     - serious
     - VVSS pull-down of W/L at least 44 in rowdec.
     - read bench at ss reads a row whose 16 cells all hold QB = 1
       (data 0), so every read buffer conducts, and prints vvss_drop_mv.
       Met: 73 mV, read access 6.3 ns, schematic. Extracted, with the
       per-word precharge (F9): 25 mV, since only the four precharged
       bitlines of the word draw a read current, and read access
       10.71 ns, two taps later (limit 12).

2. Cases of the second review
=============================

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run and result
   * - 1
     - Writing 0000 while the other rows store zeros: in 60 cells WLA
       turns on M8 and QB = 1 turns on M10, so VVSS - M10 - X - M8 - Q - M3
       carries a read current for as long as WLA is high, far above the
       50 uA supply limit.
     - serious
     - The write is split. Phase A writes the zeros with WLA while VLOW
       holds every row's VVSS low, so X and a stored 0 sit at ground and
       carry nothing. Phase B writes the ones with WLB while the other
       rows' VVSS is back high, so a WLB column's stored QB = 1 is not
       discharged. VLOW falls before WLB rises.
     - power bench at tt with every other row storing zeros: the array
       draws 0.19 uA of the 53.2 uA total, so no static current flows
       (schematic). The order of VVSS and WLB is a row of the project's
       own configuration; 0.30 ns at ff, the smallest corner, schematic,
       and 0.36 ns extracted.
   * - 2
     - A slow clock leaves WLA high for all of the clock's high time, and a
       floating stored 1 on that column leaks away.
     - serious
     - The access pulses are self-timed from the rising edge and end
       whatever the clock's high time; the clock's falling edge times
       nothing.
     - half_select bench: the last write holds the clock high for 15 us,
       at every corner. Met, worst 6.0% of VDD (fs), 4.4% at ff; 6.4%
       (fs) with the three-tap write phases.
   * - 3
     - The checkerboard and a one-polarity row pattern pass with two row
       addresses aliased or data bits swapped, because aliased rows expect
       the same data and every checkerboard word is 0000 or 1111.
     - serious
     - The pattern writes all four words of row 10 with walking ones
       (0001, 0010, 0100, 1000), then word r % 4 of every other row r with
       the row number as data, all before any read, then repeats with the
       complement. Two rows that differ in one address bit and share a word
       hold different data.
     - pattern bench, every corner: 0 bit errors of 152 at each.
       tests/test_patterns.py checks the aliasing property of the
       vectors.

3. Noted without a fault
========================

The clock must be stopped low for hold. RST_N clears every access window
asynchronously, so at power-up every WL, WLA and WLB is low and every VVSS
high. The kit's sf corner has a stronger NMOS and a weaker PMOS than tt at
1.35 V and 0 C (274 uA against 196 uA NMOS on-current for W = 1 um), and fs
the reverse, as the corner comments of the locked limits now say. Both
corners are run for every row.

The half-select excursion moves by up to 1% of VDD between runs that differ
only in the simulator's device bypass (5.7 against 4.9% at tt), because the
bench keeps a 20 ns step ceiling through its 15 us clock-high hold. Every
macro bench now runs with bypass off (design notes 4.2), so the figures of
the half_select row are those without bypass; how much the 20 ns ceiling
itself moves them was not measured. The margin to the 10% limit is larger
than the 1% seen.

4. Findings on the first cut
============================

The first cut (schematic array, estimated wire loads, nominal benches) was
reviewed for what its benches could not show. Each finding is settled by
runs named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run and result
   * - F6
     - The write bench drives 10 ns WLA and WLB pulses, while the
       sequencer opened each write phase for two taps; at ss the nominal
       cell reached 90% only 0.05 ns before WLA fell, and mismatch spreads
       the write time over 0.36 ns.
     - serious
     - A bench through the sequencer's own windows found the margin below
       zero without mismatch at tt, ff, sf and fs (design notes 3.4).
       Each write phase is three taps wide: VLOW taps 0 to 5, WENA 1 to 4,
       WENB 6 to 9, WLEN closing on tap 10. The line driver keeps its
       weak pull-up: a 3/0.18 one widened the write margins but raised the
       worst half-select drop from 6.4 to 6.8% of VDD (design notes 1.4).
     - write_window bench (sequencer, coldrv, rowdec, colio and the cell
       with its extracted line loads, every device with mismatch), 30
       samples at every corner; rows of the project's own: each margin at
       zero or more and the written state held. Met, extracted
       loads (CI): worst margins 0.28 ns for write 0 and 0.31 ns for
       write 1, both at ff (tt 0.51 and 0.53, ss 1.80 and 1.86, sf 1.08
       and 1.18, fs 0.76 and 0.70); every one of the 150 samples holds
       both writes. Outside CI, with every line load x 1.2 at ff: 0.25 and
       0.28 ns (design notes 7).
   * - F7
     - SAE closes the latch on a tap whatever the bitline does, and the
       read bench is nominal; a slow cell under mismatch, or fast taps
       against a heavy bitline, can be latched wrong.
     - serious
     - None needed for the windows: every margin is positive. The read
       taps moved with F9 (precharge to tap 2, WL taps 3 to 8, SAE taps 3
       to 7).
     - read_window bench, one column through the sequencer with the
       extracted loads, 30 samples at every corner; rows of the project's
       own: setup margin and hold margin at zero or more, both reads
       right. Met, extracted loads (CI):
       setup margin worst 1.00 ns at ff (tt 1.64, ss 4.10, sf 4.05, fs
       1.89), hold margin worst 465 mV at fs (tt 519, ss 467, ff 571, sf
       468), both reads right in all 150 samples. Outside CI, with every line load x 1.2 at ff:
       0.97 ns and 569 mV; x 0.8 at ss: 4.23 ns and 466 mV (design notes
       7).
   * - F8
     - At 1.2 V and ss the pattern read 79 of 152 bits wrong: a tap took
       about 4 ns, tap 10 was still high at the next edge and held the
       start flop cleared, so every other access was dropped.
     - moderate (a stretch row; the specification's supply floor is
       1.35 V)
     - Every tap after the first delay cell goes through an AND with busy
       (start or write), so all taps fall one gate after both flops clear
       (design notes 3.3).
     - pattern at ss, extracted: 0 errors at 1.3 and 1.25 V (``signoff
       sim``), 35 of 152 at 1.2 V (the stretch row, CI). The macro works
       at ss down to 1.25 V at 20 MHz; the stretch row stays printed as
       missed and gates nothing.
   * - F9
     - Supply current 53.2 uA at tt against 50: a write discharged all 16
       bitlines and the precharge restored them, and a read of a row of
       zeros let all 16 discharge though only four are read.
     - serious (a binding row)
     - A change of the column scheme: every bitline is held low between
       accesses and through a write, and a read precharges only the four
       bitlines of its word (one PRE_B and WPD pair a word from the
       sequencer, colio precharge 1.0/0.18). A row-half-selected cell sees
       a low bitline in a read as it already did in a write. One tap of
       precharge was too short from a low bitline, so the precharge runs
       two taps (design notes 5.2, 5.3). With no precharge to restore
       after a write, the chain is back to ten taps.
     - power at tt, extracted: 45.1 uA, every bit read right. Followed by
       the F6, F7 and half_select benches again, every corner (rows
       above and F1), the pattern with the new ordering row (WL of a read
       falls before its bitlines are pulled low: 0.36 ns at ff), read
       access 10.71 ns at ss, hold 0.031 nA/bit at ff.

5. Review of the drawn, modelled macro
======================================

The landing with every binding row met on the extracted array (revision
c178ec6) was read as a design review: every block netlist, the layout
script and its extraction, the window, write, hold and model benches, the
sequencer, the faults, README and the datasheet. The review itself ran
the held-out write-disturb hammer on the extracted array at ss and fs (0
of 40 bits wrong at each), half_select at ss and fs at 1.65 V, the pattern
at ss and 1.2 V, and the column driver's block bench with the drawn cell's
node wiring. Results marked CI-1225 come from the whole ``bash .ci/run``
named in README section 3; those marked sim come from ``signoff sim``
runs of one bench at one corner, named in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run and result
   * - R1
     - write, write_window and read_window put the schematic cell under
       test with only the extraction's line loads; the drawn cell adds
       1.47 fF on Q, 1.64 fF on QB, 0.44 fF on X and 0.50 fF between Q
       and QB, and its junctions differ (X +36%, Q -30%, the VVSS side of
       M10 three times). The column driver's block bench with those
       capacitors wrote 0 at ff in 0.994 ns instead of 0.855.
     - serious (a binding row and the window rows)
     - benches/extracted_loads.py writes every cell that these benches
       draw as the extracted devices and wiring of a drawn cell; the
       schematic's AD, AS, PD and PS are those of the drawing (design
       notes 10.1). The write phases were not widened: no sample failed.
     - write at ss, 30 samples: 2.98 ns for write 0 (sample 24) and 2.82 ns for write 1
       (sample 27), against 2.56 and 2.47 ns on the schematic cell in
       CI-1224 (CI-1225). write_window, 30 samples at
       every corner: worst 0.14 ns for write 0 (ff,
       sample 5) and 0.18 ns for write 1 (ff, sample 12), against 0.28
       and 0.31 ns on the schematic cell in CI-1224 (CI-1225). The ff write margin halved from
       0.28 ns, as the review expected; every sample is written and held.
   * - R2
     - The crossings run outside CI left out slow and skewed process at
       1.65 V; the review measured 8.10% of VDD at ss 1.65 V 0 C and
       7.07% at fs 1.65 V 70 C on the extracted array, and no half-select
       figure had been taken over mismatch.
     - serious (a binding row at the range's crossings)
     - Rows half_select_ss_high and half_select_fs_high (signoff/
       ottram.toml). The mismatch share is bounded with the column
       driver's dip over 30 samples (benches/mismatch.toml). The drawn X
       diffusion was not shrunk: the worst excursion, ss at 1.65 V,
       stays 1.05% of VDD below the limit on the whole extraction, just
       outside the 1% band; with mismatch the worst of 30 cells would
       stand near 9.6%, so the shrink is the first change of the next
       drawing (design notes 12.3).
     - half_select, extracted, at 0.05 ns steps while the sequencer
       works: 8.84% at ss and 8.14% at fs, 1.65 V (CI-1225);
       7.77 to 8.57% at the five corners. Whole extraction at ss and 1.65 V: 8.95%
       (sim). Mismatch: the column driver's dip spans 4.81 to 6.01% of
       VDD over 30 samples at ss against 5.40% without (sim), about 0.6%
       of VDD on the worst of 30.
   * - R3
     - read_window_hold was 0.35 VDD less the inverter output, 465 to
       571 mV whatever the bitline did; the setup row timed the inverter
       against SAE at the sequencer's pin.
     - serious (a row that could not fail)
     - read_window_one: BL0 where the latch's own enable has fallen
       through 10%, less the trip of that sample's own skewed inverter,
       found by a ramp in the same transient; read_window_setup: the
       latch node through the highest switching point of latch_switch
       (0.73 VDD) before the latch's own enable falls through 90% (design
       notes 10.2). tests/test_read_window_measures.py holds both to
       signals of known crossing, in both orders of a worst pick, and
       fails a missing input.
     - read_window, 30 samples at every corner: setup margin 0.83 ns worst (ff,
       sample 3), read-of-1 margin 387 mV worst (fs, sample 8), both
       reads right in all 150 samples (CI-1225).
   * - R4
     - The model's read access is 84 to 85% a measured transient of the
       sequencer; only the bitline term (2.5 to 4.2%) is an equation; its
       failure probabilities came from normal fits carried 13 to 38
       sigma out.
     - serious (a row met in form only)
     - Until the replica's equation replaces it, README and the
       datasheet (section 6) say so; the model quotes each margin in
       sigma with its sample count, and a probability only as the
       Clopper-Pearson bound of its samples (design notes 11.3).
     - model, every corner: agreement within 4.12 to 4.64% (CI-1225). Datasheet figure 3 draws margin
       in sigma against supply at the supplies run.
   * - R5
     - At ss and 1.2 V a tap is about 4.4 ns and the last one falls just
       before the next edge (pattern: 35 of 152 wrong); the sequencer
       bench's margin_sae_wlen caught the write's WLEN and read -36 ns.
     - serious (the stretch row)
     - margin_sae_wlen searches from the read's own edge, and the bench
       prints the read's WL width (design notes 11.2). The 1.2 V row
       waits for replica timing (architecture, section 7).
     - seq block bench at ss and 1.2 V (sim): margin_sae_wlen 4.73 ns,
       wlen_read_ns 21.62, tap_ns 4.454, margin_rest 0.037 ns. Pattern
       at ss and 1.2 V: 23 of 152 wrong (CI-1225) (stretch row, gates nothing).
   * - R6
     - With every bitline held low, hold leakage runs VVSS - M10 - X -
       M9 - BL - the colio pull-down to VSS and never reaches VSSA; the
       benches counted VSSA alone and held BL high.
     - moderate (documentation of a met row)
     - Every hold bench holds the bitlines as the macro does and counts
       the array's current at VDDA and the VVSS lines; the whole macro's
       standby stands beside it (design notes 11.1).
     - hold at ff: 0.034 nA/bit at VDDA and VVSS, out of VSSA alone
       0.030, the whole macro 0.45 nA/bit (CI-1225; design notes 11.1).
   * - R7
     - The coupling reduction was compared only on read access; 2,592
       couplings from stored nodes to array lines are grounded.
     - moderate (a margin unshown)
     - None needed: the whole extraction reads 0.11 to 0.14% of VDD
       more.
     - half_select at ss, 0.05 ns steps (sim): 8.71% of VDD on the whole
       extraction (``-D extraction=array16x16``) against 8.57% on the
       reduced one, and 8.95 against 8.84% at ss and 1.65 V (design notes
       12.3).
   * - R8
     - The landing's .ci/run took 102 to 108 minutes; a macro run holds
       3.3 GB from its set-up, so six run at once, and every macro run
       stepped at its 0.25 ns cap through the idle part of each cycle.
     - serious (CI)
     - The stepping runner (benches/stepping.py) holds the step fine
       only while the sequencer works (design notes 12.1, 12.2); the
       window benches run the accesses at a period set by the supply
       (10.3); the window and write benches skip the operating point's
       direct attempt (12.4).
     - CI-1225: 91 minutes and about 515 CPU minutes,
       against 102 and 585 at CI-1224, with the half-select rows at
       1.65 V, the order bench and the drawn cells added. The 60-minute
       target is missed and stays open (signoff/pending, ci:minutes;
       design notes 12.4).
   * - R9
     - Figures with no run behind them; write_window rows claiming a read
       the bench never made; a landing limit in README; budgets that
       nothing enforced; a failure curve on a 1e-30 floor.
     - minor (documentation)
     - Each figure names its run (README section 3, datasheet section
       5); the write_window rows hold the written state over the last
       2 ns of each period and claim no read; the limit is gone; each
       budget is a ``minutes`` key or a target; the curve shows margin in
       sigma.
     - Read against README, the datasheet and signoff/ottram.toml at the
       revision of CI-1225.
   * - R10
     - layout/array16x16.py placed its tap columns after columns 4 and
       10 whatever the width; at 32 columns a cell would lie about 37 um
       from a tap.
     - latent (before a larger array)
     - The script derives the tap columns from the kit's latch-up reach
       (15 um from a tap contact) and asserts it on the drawn positions
       (design notes 11.4).
     - ``signoff run signoff/array.toml`` in CI-1225: SIGNOFF PASS (DRC, LVS,
       array_hold, the layout fault); at
       32 and 64 columns the script places taps within 12.38 and 13.11 um.
   * - R11
     - The macro's standby, 0.45 nA/bit at ff, lacked its state.
     - minor (documentation)
     - README, datasheet and design notes 11.1 give the state and say it
       is not a bound.
     - No run; state from scripts/patterns.py (hold).
