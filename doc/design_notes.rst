.. ----------------------------------------------------------------------------
.. design_notes.rst  design failures met, their causes and fixes
.. ----------------------------------------------------------------------------

==============================
Ottram design notes
==============================

Each note gives what failed, its cause and its fix. Figures are simulations
with ``signoff sim`` at the corner named, on the schematic with the
estimated wire loads unless a note says extracted (the drawn array's
extraction in place of spice/array16x16.spice, section 6).

1. Cell
=======

1.1 Column half-select drop on a floating stored 1
---------------------------------------------------
*Failed.* With the first-cut latch (all latch devices at L = 0.25 um), a cell
of another row on a WLA column, storing Q = 1, dropped Q by 0.14 V (9% of VDD)
at tt and by 0.15 V (11%) at fs during a 15 ns WLA pulse, against the 10%
limit of the specification's half-select row.

*Cause.* WLA turns the power gate M1 off, so Q floats, and M8 joins it to the
shared node X, which idles near 0 V in a Q = 1 cell. X charges until M8 is in
subthreshold, near 0.9 V, so Q loses C_X/C_Q of that swing; the first cut had
C_Q/C_X of about 7. A slower WLA edge made it worse, not better: M1 is off
before M8 conducts strongly, and the charge keeps flowing in subthreshold for
as long as WLA stays high. With the present cell and self-timed windows the
edge acts the other way at ss and fs (1.4).

*Fix.* The pull-down NMOS of each inverter (its gate is the other stored node)
is lengthened to L = 1.0 um, which puts about 7 fF of gate on Q and QB and
raises C_Q/C_X to about 13. The drop is now 5.1% at tt and 5.2% at fs for the
same 15 ns pulse. The write phases are also self-timed, so no pulse is longer
than the sequencer's window.

1.2 Pull-up leakage at L = 0.15 um
-----------------------------------
*Failed.* Trying the pull-up PMOS at L = 0.15 um for write speed raised the
hold leakage of one cell from 25 pA to 1.4 nA at ff, 1.65 V, 70 C, half the
3 nA/bit limit from the cell alone.

*Cause.* The kit's pfet_01v8 at minimum length has a far larger off current
than at 0.25 um.

*Fix.* The pull-ups stay at L = 0.25 um; the power gates, whose Vds is near
zero in hold, are widened to 0.84 um to restore the write speed instead.

1.3 Write time with long latch devices
--------------------------------------
*Failed.* Lengthening all four latch devices to 0.7 um (for 1.1) made the
write time 4.5 ns at ss, over the 4 ns limit.

*Cause.* The node that must rise at the end of a write is charged through the
power gate and the pull-up in series; a long pull-up starves it.

*Fix.* Only the pull-down NMOS is long. The write time is 2.1 ns at ss with
ideal line ramps.

1.4 Line driver pull-up and the half-select drop
------------------------------------------------
*Found.* Note 1.1 found that a slower WLA edge made the column half-select
drop larger, while coldrv keeps its line pull-up weak (2/0.25) so that the
power gate still conducts as the access device turns on. Both were run
again with the present cell and the three-tap write phases of 3.3: the
half_select bench at every corner, and the write_window bench without
mismatch, once with 2/0.25 and once with a pull-up of twice the drive at
L = 0.18 um (3/0.18), schematic.

The table gives the largest half-select excursion, in % of VDD.

=========  =======  =======  =======  =======  =======
pull-up    tt       ss       ff       sf       fs
=========  =======  =======  =======  =======  =======
2/0.25     5.32     4.96     4.66     5.44     6.41
3/0.18     5.30     6.28     4.52     4.70     6.83
=========  =======  =======  =======  =======  =======

The worst cell is a stored 1 on a written column in another row (the case
of 1.1) at every corner with either pull-up. The faster edge widened the write margins without
mismatch by 0.20 and 0.30 ns at tt, 0.39 and 0.62 at ss, 0.11 and 0.18 at
ff, 0.42 and 0.64 at sf and 0.22 and 0.36 ns at fs (write 0 and write 1).

*Cause.* Where the PMOS is slow against the NMOS (ss, fs), the slow edge
keeps M1 conducting while M8 turns on, so the supply rather than the
floating Q charges X, as the coldrv comment has it. At sf the power gate is
weak and feeds little during the edge, and the slower edge only lengthens
the charge sharing, as in 1.1. This reading follows from the corner figures;
no run separated the two currents.

*Fix.* The weak pull-up stays. The worst corner, fs, is 0.42% of VDD lower
with it, and ss 1.32% lower. The write margins pass with it at every
corner over 30 samples (3.3), so the faster edge buys nothing that a row
needs.

2. Measurements
===============

2.1 Butterfly margin read twice the supply
------------------------------------------
*Failed.* The first read SNM came out at 1.34 V on a 1.35 V supply.

*Cause.* The curves were rotated so that the sweep coordinate ran along
(1, 1); an inverter's curve folds back along that axis, and interpolation
across the fold returned nonsense.

*Fix.* The sweep coordinate runs along (1, -1), on which both falling curves
are single-valued, and the gap is taken along (1, 1). tests/test_butterfly.py
holds butterflies of known squares.

2.2 Retention voltage at the bottom of the sweep
------------------------------------------------
*Failed.* With "any margin above 1 mV" as the criterion, the data-retention
bench returned the lowest supply of the sweep (50 mV), and the margin rose
again below 0.1 V.

*Cause.* Below about 0.1 V the cell's currents approach the simulator's
conductance floor, so the curves there are not trustworthy.

*Fix.* The sweep stops at 0.1 V, and a supply counts only while the hold
margin is at least a tenth of it.

2.3 Latch switching point read on an unsettled mux
--------------------------------------------------
*Failed.* The first switching-point bench (benches/latch_switch.sp, a 30 pF
bitline, the latch open for 1 ns of every 2 ns, the skewed inverter's output
recorded at each close) put the switching point of the sense mux and latch
at 1.02 V, 0.68 of VDD, at tt (schematic).

*Cause.* Near mid-rail both devices of each transmission gate, in the mux and
at the latch input, are barely on, and the skewed inverter drives them
weakly. Each time SAE opened on a latch holding 0, the latch pulled the
output down by about 0.3 V, and 1 ns later the latch node had come back only
to about 0.7 V with the output at 0.95 V. The figure was the output, not the
level that the latch decided on.

*Fix.* The latch is open for 6 ns of each close period, and the bench records
the latch node itself where its enable falls through 90%. tt then gives
0.74 V, 0.50 of VDD. In a read of 1 the output has been low for the whole
window, so the switching point of a settled output is the one that the hold
margin of the read_window bench needs.

2.4 Latch closes that did not resolve at ss
-------------------------------------------
*Failed.* With closes of 2 ns and a 3 us ramp, the 30-sample run of the
switching-point bench at ss reported no close that latched 1 in 11 samples.
With closes of 4 ns and an 8 us ramp, 5 samples still failed on
t_first_high (schematic).

*Cause.* Two things. At ss, 1.35 V and 0 C, the minimum latch with its
stacked clocked keeper regenerates slowly from near its switching point: in
sample 10 a close at 0.93 V left the latch node at 0.76 V and its complement
at 0.73 V nearly 4 ns later, so the bench counted it as neither 0 nor 1.
The next close latched 1, but the latch node, at VDD, was kicked above the
rail as the close started, and the bench took 1.40 V as that close's level,
above the 95% of VDD that t_first_high looked for. A read is exposed to neither,
because the latch node sits at a rail when SAE closes in both reads of the
read_window bench: within 16 mV of ground in the read of 1, and past 50%
at least 3.6 ns before the close in the read of 0 at ss.

*Fix.* Closes of 4 ns in a 10 ns period, a 400 pF bitline to keep the steps
small and an 8 us run at 1.35 V, and a first settled 1 is found from the
latch's state alone (high_flag), not from the recorded level. The ss run
then finds a switching point in all 30 samples, 0.45 to 0.73 of VDD. Over
the five corners, 30 samples each, the lowest is 0.351 of VDD (sf, sample
22), so the read_window bench takes 0.35; the tt, ff, sf and fs runs were
made before high_flag, which changes only how a settled 1 is found.

3. Sequencer
============

3.1 Delay cell that does not slow down at ss
--------------------------------------------
*Failed.* The first chain of sky130_fd_sc_hd__dlygate4sd3_1 cells gave taps
that were no slower at ss than at tt. A single cell into 5 fF measured 0.69 ns
at tt and 0.60 ns at ss (1.35 V, 0 C), where the clkdlybuf4s50_1 beside it
went from 0.68 to 1.53 ns (trial deck with ``signoff sim``, schematic).

*Cause.* The slow-corner model of the dlygate's long high-Vt PMOS drives far
more than its typical one, so the cell does not track the gates whose edges
the chain must order.

*Fix.* The chain is ten sky130_fd_sc_hd__clkdlybuf4s50_1 cells, kept through
synthesis by name. A tap is 0.64 ns at tt, 1.43 ns at ss and 0.40 ns at ff.

3.2 Sense-enable window too short for a read
--------------------------------------------
*Failed.* The first macro read at tt returned wrong bits: the output latch
closed before the selected skewed inverter had finished its transition.

*Cause.* The read used the write's early taps for SAE, WL and precharge, so
SAE closed about one tap after the bitline had started to fall.

*Fix.* A read now keeps SAE open from tap 1 to tap 5, closes WL at tap 6 and
starts the precharge at tap 7. The first macro read at tt then gave 0 bit
errors of 16 with a clock-to-DOUT time of 2.99 ns. The sequencer bench (kit
transistor cells, 50 fF loads) gives an SAE-fall to WL-fall margin of 0.79 ns
at tt, 1.70 ns at ss and 0.50 ns at ff.

3.3 Chain recovery below 1.35 V
-------------------------------
*Failed.* At ss and 1.2 V the pattern read 79 of 152 bits wrong. Every
other access was dropped: start rose at 852, 952 and 1052 ns for clock
edges every 50 ns from 850 ns.

*Cause.* A tap takes about 4 ns there, so the chain rose for about 40 ns,
and once tap 10 cleared the start flop the falling edge rippled down the
same ten cells for as long again. Tap 10 was still high at the next rising
edge and held the start flop cleared.

*Fix.* Each tap after the first delay cell goes through an AND with
busy (start or write), so every tap falls one gate after both flops have
cleared, and the clear pulse of tap 10 lasts until both are low. The
sequencer bench at ss and 1.2 V (schematic) puts the fall of tap 10 0.77 ns
before the next edge, where before it came after it. A tap is now about
0.75 ns at tt, 1.6 ns at ss and 0.45 ns at ff, and the write phases widen
with it (WENA 3.2 ns at ss, from 2.8). The pattern at ss (schematic array
with the estimated wire loads, before the array was drawn) then read 0
wrong at 1.3 and 1.25 V, and 6 of 152 at 1.2 V: the four bits of the word
written in cycle 38, the first write after a run of 19 reads, read back in
cycle 57, and two bits read in cycle 25. Those six were not traced
further. The stretch row at 1.2 V stays unmet; the macro then worked at
ss down to 1.25 V at 20 MHz.

Since then the chain went to eleven taps and back to ten (3.4, 5.2) and the
read precharges its own word only. The CI run of the extracted array
(``bash .ci/run``, pattern at ss and 1.2 V) read 35 of 152 bits wrong;
``signoff sim signoff/ottram.toml pattern --corner ss --at vdd=1.25,1.3``
read every bit right at both supplies (extracted). The macro works at ss
down to 1.25 V at 20 MHz; the wrong bits at 1.2 V were not traced, and the
stretch row stays printed as missed.

3.4 Write windows narrower than the write
-----------------------------------------
*Failed.* The write_window bench writes one cell 0 and then 1 through the
sequencer's own windows and prints the margin from the rising stored node
at 90% of VDD to the 50% fall of its write line. With WENA on taps 2 to 4
and WENB on taps 6 to 8, the margins without mismatch were -0.20 and
-0.06 ns at tt, -0.16 and -0.07 at ff, -0.22 and 0.10 at sf, -0.11 and
0.00 at fs, and 0.22 and 0.45 ns at ss (write 0 and write 1, schematic).

*Cause.* Two taps are 1.45 ns at the WENA pin at tt, but the slow rise of
the line driver (1.4) leaves WLA only 1.13 ns above 50%, against a write of
1.33 ns. The taps also slow down less from ff to ss than the write does
where the PMOS is weak: at sf the cell needs 2.6 ns, because the rising
node is charged through the power gate and the pull-up.

*Fix.* Each write phase is three taps wide and the chain has eleven taps.
VLOW opens on tap 0 (start) and closes on tap 5, WENA runs from tap 1 to
tap 4, WENB from tap 6 to tap 9, WLEN closes on tap 10, and the precharge
returns and the chain clears on tap 11. Every ordering keeps a whole tap,
and the read keeps its own taps. The table gives the worst margins of 30
samples at each corner, in ns, with their samples (write_window,
schematic). Every one of the 150 samples holds its data after both writes.
The figures with the extracted array, the per-word precharge and ten taps
are in the README's results (worst 0.28 and 0.31 ns, at ff).

=======  ===============  ===============
corner   write 0          write 1
=======  ===============  ===============
tt       0.42 (sample 2)  0.56 (sample 4)
ss       1.52 (22)        1.77 (21)
ff       0.25 (22)        0.33 (2)
sf       0.92 (22)        1.22 (21)
fs       0.61 (22)        0.76 (2)
=======  ===============  ===============

At ff the margins are smallest, because a tap there is 0.45 ns against a
write of 0.9 ns. The worst samples were run again from copies of their
decks with 20 ps steps in place of 50 ps: sample 22 at ff gives 0.22 ns
for write 0 (0.25 with 50 ps) and 0.42 ns for write 1, and sample 22 at ss
gives 1.45 ns for write 0 (1.52) and 2.42 ns for write 1 (2.09). The
waveforms of the ss sample show Q at ground 1.1 ns after WLA crosses 50%,
QB climbing through the pull-up to 90% at 2.56 ns, and WLA falling
1.45 ns later; the cell then holds with BL back at VDD.

The change costs supply current. The power bench at tt now gives 55.3 uA,
against 53.2 uA before (``signoff sim``, schematic); the shares of the
extra tap and of the longer write windows were not split apart.

The sequencer bench (kit cells, 50 fF loads) moves the write edges as
follows, in ns from the clock edge at tt, ss and ff. VLOW used to open with
WLEN on tap 1.

==============  ==================  ==================
edge            before              after
==============  ==================  ==================
VLOW rise       with WLEN           0.70, 1.50, 0.46
WENA rise       2.21, 4.86, 1.40    1.47, 3.21, 0.94
WENA fall       3.67, 8.09, 2.31    3.66, 8.06, 2.30
VLOW fall       4.45, 9.84, 2.80    4.44, 9.81, 2.79
WENB rise       5.30, 11.74, 3.34   5.29, 11.71, 3.33
WENB fall       6.80, 15.05, 4.27   7.52, 16.66, 4.73
WLEN fall       7.65, 16.92, 4.81   8.37, 18.53, 5.26
PRE_B fall      8.66, 19.13, 5.45   9.38, 20.73, 5.91
==============  ==================  ==================

WLEN rises at 1.47, 3.21 and 0.94 ns as before, and the read edges do not
move. The ordering margins are unchanged to within 0.03 ns, except for
WPD rise to WENA rise, which falls from 1.41 to 0.67 ns at tt, from 3.16
to 1.51 at ss and from 0.87 to 0.40 at ff. In the worst ss sample of the
write_window bench BL is below 10% 2.1 ns before WLA reaches 10%; that
soft ordering was not measured at ff. The chain's last tap now falls 28.5 ns
before the next edge at ss, where it was 30.2 ns. At ss and 1.2 V, where a
tap is about 4.3 ns, the eleven taps take about 47 ns of the 50 ns period;
the 1.2 V pattern has not been run with them.

4. Benches
==========

4.1 Operating point of the whole macro
--------------------------------------
*Failed.* With an .ic on both stored nodes of all 256 cells, the macro's
operating point took about three minutes at tt before the transient began.

*Cause.* While the operating point is solved, ngspice holds each .ic node
by clearing that node's row of the matrix at every Newton iteration, which
looks up every one of the circuit's 24,000 equations in the row, so the 512
held nodes made each iteration about 30 times dearer (12.5).

*Fix.* The macro benches start with ``uic``, after a first cycle in which
the sequencer is reset and every node settles. The half-select bench alone
solves the operating point, because it must start from a DC hold state (X at
its leakage level), and it holds the cells by switches (12.5).

4.2 Read zeros lost in long time steps
--------------------------------------
*Failed.* The first whole sign-off run gave 8 bit errors in the pattern at
ss and 10 at sf, every one a stored 0 read as a 1. In a shortened pattern
at ss, DOUT showed the right value, and then the sense latch node dropped
from 1.35 V to 0.3 V within a single 0.72 ns time step, once at the close of
SAE and, in a second case, when the multiplexer input fell after the latch
had closed, with both transmission-gate devices off.

*Cause.* The simulator, not the circuit. A latch has two solutions at every
time point, and with a step of 0.7 ns the companion conductance of its
1 to 3 fF nodes is small enough that Newton's method can land on the other
one. The fixture's ``bypass=1``, which skips re-evaluating devices whose
terminals moved little, made it more likely: turning bypass off cured the
first case but not the second.

*Fix.* The macro benches that read data (checkerboard, pattern, read and
power) cap the time step at 0.25 ns, and every macro bench runs with
``.option klu bypass=0``. A shortened pattern at ss then read every word
right, at 20% more run time; a tighter truncation-error tolerance
(trtol = 1) or Gear integration also held the latch but ran several times
slower.

4.3 A planted cell fault that the extraction refuses
----------------------------------------------------
*Failed.* The first planted circuit fault wired the Q-side power gate of
spice/sedf10t.spice to WLB. With the extracted array in the macro, the
fault's run of write_time_1 gave no value in any of its 30 samples:
signoff reported build/extracted/array16x16_reduced.spice as not an
extraction of the patched cell (each WLA port of the layout had 16 more
pfet gates than the patched schematic), so the fault was never simulated.

*Cause.* The cell exists in the macro only inside the drawn array, so a
change of its schematic alone describes a circuit that the layout no
longer is.

*Fix.* The circuit fault sits in a schematic block: one data buffer of
coldrv takes its second stage's gate from D0 instead of D0_B, so D0_T
follows D0_B, no WLB line of columns 0 to 3 rises in a write of 1, and the
write bench's Q never reaches 90% (tests/faults/coldrv_data_gate.patch).

*Check on the drawn cells.* On the write bench with drawn cells (signoff
sim runs at ss, 3 samples, revision 620170a), the patched copy gives no
write_time_1 in any sample, since WLB0 never crosses 50%, and a write_time_0
of 2.73 to 2.83 ns. The unpatched design gives 2.53 to 2.70 ns for the
write of 1 and 2.73 to 2.83 ns for the write of 0.

*Failed again.* In the whole CI run of revision 4122825 (101 minutes,
SIGNOFF FAIL on this fault alone; the run before CI-1225) the faults check
did not count that as a catch: with no WLB rise the write bench's measure fails, the bench exits
with an error in all 30 samples, and an error of write_time_1 is not the
row going from pass to fail. A slower line instead of a missing one was
tried once: the line driver's pull-up drawn at L = 2.5 um instead of 0.25
(the decimal slip of 9.3) kept WLA under 50% through the bench's 10 ns
window, so that run gave no value either (signoff sim of the write bench
at ss, 2 samples, on a patched copy of revision 3e77ce1). The column
I/O's bitline pull-down at L = 1.5 um instead of 0.15 slowed the writes
too little to be caught: 3.33 ns for write 0 and 3.11 ns for write 1 at
worst of the same two samples (against 2.83 and 2.70 ns; the same run on
revision db82685). The fault stays
planted and run, and is listed open in signoff/pending until a slip is
found that leaves the write measurable and past 4 ns.

4.4 Window rows judged at tt alone
----------------------------------
*Failed.* The read_window and write_window rows were meant to hold 30
samples at every corner, but the first whole sign-off run with them gave
30 values each, all at tt.

*Cause.* signoff runs a row with samples at the typical corner unless the
row names its corners.

*Fix.* Each of the seven window rows names all five corners. The CI run
then gave 150 values a row, all met (the README's results).

4.5 Whole run over its time target
----------------------------------
*Failed.* With the window rows at every corner, the whole CI run took 109
minutes against the 75 aimed at (about 630 CPU minutes on six runs at a
time).

*Cause.* Simulated work: the pattern at six corners and supplies
(216 CPU minutes), the two window benches over 150 samples each (305) and
the checkerboard (58 on one thread). Memory caps the run at six at once
(3.4 GB a macro run, 2.2 GB a window run, of 23.5 GB).

*Fix, in part.* The window benches print at their 0.25 ns step cap
instead of every 20 or 50 ps: the same figures in a sample at tt, 10 to
12% less time. Steps of up to 1 ns were tried and dropped: they moved the
setup margin by 50 ps at ff (sample 3, loads x 1.2) and the write-1 margin
by 48 ps at tt (sample 1). The target stays missed; the README's time
table gives each bench's time and budget. With the model, the sequencer's logic
benches, the flow and two more faults added, the CI run of revision
299504e took 102 minutes (585 CPU minutes), the checkerboard 53 of them
on one thread.

5. Supply current
=================

5.1 Supply current over the limit
---------------------------------
*Failed.* The power bench at tt (alternating writes and reads at 20 MHz,
every other row storing zeros) gave 70.1 uA against the specification's
50 uA. A trial deck with one supply a block split it as sequencer 12.7,
row decoder 35.0, column driver 6.2, column I/O 13.6, sense 2.6 and array
0.2 uA.

*Cause.* VLOW pulls the VVSS of all 16 rows low on every write and lets them
back up, so each write charges 16 VVSS lines, their drivers' junctions and
the gates on them. The first decoder drove each VVSS with an 18/0.15 NMOS
and an 8/0.15 PMOS from one large sink gate, and its WLEN line reached all
16 final decode gates on every access.

*Attempts.* Three were made, each measured with the same split at tt.

1. The VVSS driver was cut to 10/0.15 (W/L 67, still above the 44 that 16
   read currents need) with a 2/0.15 PMOS, and the WL driver's PMOS to
   4/0.18. Decoder 24.1 uA, macro 59.3 uA.
2. The read sink is driven by SEL alone, and VLOW works through a small
   inverter on each VVSS. A first form of it, with separate VLOW_T and
   VLOW_B gates, let both devices conduct at each VLOW edge and drew more
   charge than it saved; a single input node (PULL, SEL or VLOW) removed
   that. Decoder 20.6 uA, macro 55.7 uA.
3. WLEN enters the A[1:0] predecoder, so an access swings one P10 line into
   four rows instead of a WLEN line into all 16. The row decoder bench's
   read charge fell from 0.53 to 0.35 pC at tt. Decoder 18.5 uA, macro
   53.5 uA. The power bench of the whole sign-off run, with the step cap
   of 4.2, gives 53.2 uA.

What remains is mostly charge that the scheme itself needs: 16 bitlines on
every write and on every read of zeros, 16 VVSS lines on every write, and
the kit cells of the sequencer. The row stays on the open list with its best
figure.

5.2 Bitline charge of the whole array on every access
-----------------------------------------------------
*Failed.* With the array drawn and extracted, the power bench at tt gave
53.9 uA against the specification's 50 uA. A trial deck with one supply a
block (extracted array, tt, 16 cycles) split it as sequencer 14.3 uA,
row decoder 21.2, column driver 6.4, column I/O 9.1, sense 2.3 and array
0.2. Within the decoder bench, 0.73 of the 1.13 pC of a write restores the
VVSS of the fifteen rows that VLOW pulled low, and within the sequencer the
delay chain takes 0.34 pC and the flops 0.30 pC of every access.

*Cause.* Every bitline was precharged between accesses. A write pulled all
16 low and the precharge restored them; a read of a row of zeros let all 16
discharge through their cells, though only four are read. In the power
bench, where every row but the written ones stores zeros, that is about 15
bitlines of 20 fF each a cycle, 0.45 pC.

*Fix.* A change of the column scheme, not of sizes. Every bitline is now
held low between accesses and through a write, and a read precharges only
the four bitlines of its word, from start to tap 2, then opens WL on tap 3
(a write still opens it on tap 1) and closes it on tap 8; SAE runs from
tap 3 to tap 7, and the bitlines are pulled low again on tap 10. The pull-down and the precharge come as
one pair of lines a word from the sequencer, and the precharge PMOS is
1.0/0.18 so that it fills a bitline from low within the tap and leaks
little with VDD across it. A row-half-selected cell sees a low bitline in
a read as it already did in a write, and with WL low no cell sees its
bitline at all. Since a write leaves its bitlines low, no precharge has to
return after it, and the chain is ten taps again: tap 10 closes WLEN of a
write, pulls the read word's bitlines low and clears the chain. With two
taps of precharge and eleven taps, the power bench at tt (extracted array)
gave 45.6 uA with every bit read right, the read bench at ss 10.71 ns from
the clock, two taps and their gates later than before (6.57 ns, schematic),
and the hold bench at ff 0.030 nA/bit. The figures with ten taps are those
of the README's results. Charge that remains a write: the VVSS swing of fifteen rows,
the write lines and their decode, the sequencer; a read: four bitlines and
the sequencer.

5.3 One tap of precharge from a low bitline
-------------------------------------------
*Failed.* The first cut of the per-word precharge ran from start to tap 1.
The pattern at tt (extracted array) read a bit wrong in cycle 35: its BL
had reached only 0.72 V when WL rose.

*Cause.* The bitline now starts each read from ground, not from VDD, and
one tap (about 0.75 ns at tt, less the gate delays at both ends of the
window) was too short to fill it through the 1.0/0.18 PMOS.

*Fix.* The precharge runs to tap 2 and WL opens on tap 3. The column I/O
bench then fills a bitline to 90% of VDD in 0.70 ns at tt, 1.27 ns at ss
and 0.46 ns at ff, against a precharge window of 1.11, 2.47 and 0.71 ns in
the sequencer bench (kit cells, 50 fF loads), and the pattern at every
corner reads every bit right (the README's results).

6. Layout and extraction
========================

6.1 Couplings of the extraction in the macro runs
-------------------------------------------------
*Cost.* Magic's extraction of the drawn array carries 13,995 coupling
capacitors, and every macro bench carries the extracted array.

*Cause.* Half of the couplings are under 20 aF and three quarters under
60 aF, between nets that each carry femtofarads of wiring: they join
neighbouring nodes in the matrix and move no waveform.

*Fix.* ``make extracted`` grounds a coupling when it is under 3% of the
wiring capacitance of both nets it joins (scripts/reduce_coupling.py,
6,470 of 13,995), so each net keeps its total capacitance. The read bench
at ss gave 10.710 ns with the reduced netlist against 10.715 ns with the
full one, and ran about 18% faster.

6.2 Node capacitance of the drawn cell
--------------------------------------
Not a failure: a difference that the extracted runs measure. The drawn
cell's X node carries 1.82 fF against the 1.28 fF that the schematic's
junction areas give, and its VVSS diffusion is larger than the schematic
assumed. The X node sets the half-select drop (1.1). The half_select bench
on the extracted array gave 7.55% of VDD at tt, 8.22 at ss, 6.84 at ff,
6.93 at sf and 5.58 at fs (whole sign-off run, ``signoff run -j 6
signoff/ottram.toml``), against 5.3, 5.0, 4.7, 5.4 and 6.4% on the
schematic with the three-tap write phases (1.4). The per-word precharge
(5.2) came between the two runs, so the shares of the drawn X node and of
the new column scheme were not split apart. The worst case moved from fs
to ss and is still under the 10% limit, with 1.8% of VDD to spare.

7. Crossings outside the specification's corners
================================================

Each block's shortest bench was run once at three crossings of process,
supply and temperature that the specification's corners leave out, with
``signoff sim benches/blocks.toml seq colio sense rowdec coldrv`` and
``signoff sim signoff/ottram.toml rsnm`` (``--corner ss --at temp=70``,
``--corner ff --at vdd=1.35 --at temp=0``, ``--corner ff --at vdd=1.35
--at temp=70``; schematic blocks, kit cells in the sequencer bench with
50 fF loads). No block stopped working and no figure missed a row of the
specification.

==========================================  ==========  ==========  ===========
figure                                      ss 70 C     ff 1.35 V   ff 1.35 V
                                                        0 C         70 C
==========================================  ==========  ==========  ===========
seq: precharge window, PRE_B low, ns        1.88        1.50        1.23
seq: smallest ordering margin, ns           1.23        0.94        0.78
seq: precharge off to WLEN rise, ns         1.52        1.13        0.95
seq: quiet-line peak, % of VDD              0.07        0.11        0.12
colio: bitline precharged to 90%, ns        1.02        0.79        0.68
colio: bitline peak in a write, mV          71          65          73
sense: WL to DOUT, read of 0, ns            1.62        0.92        0.86
sense: DOUT to SAE close, ns                2.04        2.73        2.77
sense: read of 1, margin to the trip, mV    578         616         563
rowdec: VVSS drop in a read, mV             73          72          98
rowdec: WL rise, ns                         0.91        0.68        0.63
coldrv: write 0 / write 1, ns               1.87/1.78   1.58/1.49   1.31/1.24
coldrv: half-select dip on WLA, % of VDD    5.07        4.71        4.73
cell: read SNM, worst of 30 samples, mV     548         517         543
==========================================  ==========  ==========  ===========

The smallest ordering margin is that of VLOW open to WENA open at all
three crossings. Against ff at its own 1.65 V and 70 C, the crossings are
slower, so every margin is wider; the precharge window still holds the
column I/O's fill with at least 0.55 ns to spare.

Passives against transistors: the two window benches were run with every
extracted line load (and the periphery run beside it) scaled by 1.2 at ff
and by 0.8 at ss (``--at load_scale=1.2`` and ``0.8``; extracted loads,
30 samples each). Both are met in every sample, and every read and write
is right and held. With the extracted loads as drawn, the CI run gave
1.00 ns, 571 mV, 0.28 and 0.31 ns at ff, and 4.10 ns, 467 mV, 1.80 and
1.86 ns at ss, so the heavier lines cost the ff read 0.03 ns of setup
margin and the ff writes 0.03 ns each.

======================================  ==================  ==================
row, worst of 30 samples                ff, loads x 1.2     ss, loads x 0.8
======================================  ==================  ==================
read_window_setup, ns                   0.97 (sample 3)     4.23 (sample 3)
read_window_hold, mV                    569 (sample 20)     466 (sample 8)
write_window_0, ns                      0.25 (sample 1)     1.93 (sample 1)
write_window_1, ns                      0.28 (sample 1)     1.95 (sample 3)
======================================  ==================  ==================

8. Sequencer logic and flow
===========================

8.1 Kept cells left without supplies in the flow
------------------------------------------------
*Failed.* In the first run of the stock OpenROAD flow, the 42 delay cells,
window gates and drivers that the sequencer instantiates by name were
placed and routed with their supply pins unconnected.

*Cause.* The cells are marked do-not-touch, so that the flow neither
resizes nor buffers them, and OpenROAD's global connection skips
do-not-touch instances (warning ODB-0383).

*Fix.* The flow's hook before the floorplan (flow/keep_cells.tcl) connects
their supply pins by the platform's own rules first, then marks them. The
flow script fails when a kept cell is missing, has changed type or is off
the supply nets.

8.2 Clock-to-output budget of the input flops
---------------------------------------------
*Failed.* The architecture's budget for read access (section 4) gives the
clock to Q of the input flops 1.5 ns at ss, and the routed sequencer could
not meet it: the kit's dfrtp_1 alone takes 1.7 to 2.0 ns at its slow
Liberty corner (ss, -40 C, 1.35 V).

*Cause.* The budget predates the choice of kit flops; the kit's slowest
corner is colder and slower than the specification's ss.

*Fix.* The flow's constraints give A, SEL and D 4.5 ns from the clock, what
the 12 ns limit leaves once the budgets of decode and line (2.5), bitline
(2.5), sense and latch (1.5) and the output (1.0) are taken. The routed
setup slack at the slow corner is 1.37 ns, and the transistor read access,
which includes the flops, is 10.71 ns at ss against the 12 ns limit.

9. Model
========

9.1 Bitline above VDD when WL rises
-----------------------------------
*Failed.* The first cut of the model bench swept the read current with BL
from 0.3 of VDD up to VDD, which does not reach the level the bitline
starts from, so the read current over the bitline's swing could not be
taken.

*Cause.* The bitline is precharged to VDD and floats; WL's rise couples it
up through the cell's read device, so BL stands above VDD when WL crosses
50% (1.549 V at tt and 1.5 V, 1.378 V at ss and 1.35 V, in the model
bench's sequencer deck). The read current over the swing from that level
down to the trip point was then not simulated.

*Fix.* The sweep runs to 1.1 of VDD. The model refuses a sweep that does
not cover the swing rather than extrapolate (tests/test_model.py).

9.2 Bitline term shorter than the bitline's time
------------------------------------------------
*Open.* The model's bitline term, C_BL (V_pre - V_trip) / I_read, is 31 to
46% shorter than the bitline's time from WL at 50% to the trip point in
the model bench's own sense transient (0.194 against 0.293 ns at tt, 0.303
against 0.511 ns at ss; sim runs of the model bench).

*Cause.* The term takes the cell's full read current from WL's 50% point,
while WL is still rising and VVSS still falling from VDD.

*State.* The term is 2.5 to 4.2% of the access, so the access agrees
within 5.5% at every corner (datasheet section 6.2). A model for a longer
bitline needs WL's rise, and the VVSS driver's settling, in that term.

9.3 Second circuit fault caught by the transistor row
-----------------------------------------------------
*Result.* The planted sense fault (tests/faults/sense_pullup_length.patch)
draws the skewed inverter's three PMOS fingers at L = 1.5 um instead of
0.15 um. In the model bench at ss it moves the sense term from 0.85 to
3.14 ns, the inverter's trip point from 0.729 to 0.617 V and the model's
read access from 9.68 to 12.32 ns, while the extracted macro's read in the
same bench goes from 10.12 to 12.78 ns (signoff sim runs of the model
bench at ss, revision 620170a, unpatched and on a patched copy). The model
still agrees, within 3.6%, so its own row cannot catch the fault. The read
access row, whose figure the model predicts, does: the read bench at ss
gives 12.78 ns against 10.12 ns unpatched, with all 16 bits read right
(signoff sim runs of the read bench at ss, revision 620170a, unpatched and
on a patched copy).

*Failed.* The fault was first planted as the three fingers wired in series.
With the read bench stepped at 0.05 ns while the sequencer works, that
form gives 11.93 ns at ss (signoff sim run of the read bench at ss,
revision 620170a, on a patched copy), under the limit, so it was replaced.

*Note.* A fault on this row must leave the read of 0 inside the latch's
window. SAE falls 13.50 ns after the clock edge at ss (the sequencer deck
of the unpatched model run above). A slip that delays the latch node past
that point reads a wrong bit and leaves the row with a failed measure
instead of a figure past 12 ns.

9.4 Write margins of the model below the transistors'
-----------------------------------------------------
*Open.* At tt and 1.65 V the model's mean write-0 margin is 0.142 ns and
its bit-failure probability 8.2e-11; the write_window bench there (30
samples, schematic with extracted line loads) gives 0.347 ns at worst and
0.432 ns on average, every sample written and held.

*Cause.* The model's write deck places WENA and WENB on the tap period
that the read's SAE window shows, with ideal edges through kit buffers;
the sequencer's own window gates close later.

*State.* The model's failure probability is an upper bound where the
write sets it (datasheet section 6.3); the transistor rows hold the
write.


10. Cell benches on the drawn cell
==================================

10.1 Schematic cell under the write and window rows
---------------------------------------------------
*Failed.* The write, write_window and read_window benches put the
schematic sedf10t under test, with only the line loads of the extraction.
The drawn cell carries 1.48 fF of wiring on Q, 1.64 fF on QB, 0.44 fF on
X and 0.50 fF between Q and QB, and its junctions differ from the estimate
that the schematic carried (X 36% more diffusion, Q and QB 30% less, the
VVSS side of M10 three times). The ff write-window margin of 0.28 ns was
therefore optimistic.

*Cause.* The benches draw 31 to 46 cells as subcircuits, and the
extraction exists only for the whole array, so the cell's own wiring never
reached them.

*Fix.* benches/extracted_loads.py writes every cell that a bench draws as
the extracted devices and wiring of a drawn cell: read_window each cell at
its own row and column, write and write_window the cell with the most
wiring on Q and QB (row 0, column 1) with the other cells of its own
column and row. Couplings to the cell's own lines and nodes stay
couplings; couplings to any other net are grounded, as the line loads
count them. The line loads no longer count the couplings to the nodes of
their own cells, which the drawn cells now carry, and a line that carries
only some of its cells takes the couplings of those left out. The
schematic's AD, AS, PD and PS are those of the drawing for an inner cell
(140 of the 256 cells); DRC and LVS of the array still pass
(``signoff run signoff/array.toml --only drc,lvs``). The read SNM and the
retention voltage (30 samples and one run at each corner) did not move,
since both are DC.

The table gives the write rows before and after, worst of 30 samples
(sample in brackets). The schematic cell's figures are those of the CI run
of revision 299504e; the drawn cells' come from ``signoff sim`` runs of
the same benches (extracted line loads and drawn cells), the write-window
ones with the bench's earlier 20 MHz timing, so that only the cell differs.

==============================  ==================  ==================
row, corner                     schematic cell      drawn cells
==============================  ==================  ==================
write_time_0, ss, ns            2.56 (24)           2.98 (24)
write_time_1, ss, ns            2.47 (8)            2.82 (27)
write_window_0, ff, ns          0.28 (1)            0.139 (5)
write_window_1, ff, ns          0.31 (1)            0.179 (12)
==============================  ==================  ==================

The write time at ss rose by 14 to 16%, as the column driver's block bench
had shown with the three wiring capacitors added, and the ff write-window
margin halved; both rows are still met. At ff, 1.65 V and 70 C the write
phases of three taps (about 0.45 ns each) leave the drawn cell 0.14 ns,
which is what replica timing (architecture, section 7) is to mend.

10.2 Read-of-1 margin that could not fail
-----------------------------------------
*Failed.* read_window_hold was 0.35 of VDD less the skewed inverter's
output at the latch's close. In a read of 1 that output sits within a few
mV of ground, so the row printed 465 to 571 mV whatever the bitline did,
and a bitline that drooped to within millivolts of the trip would have
passed. The setup row timed the inverter's output against SAE at the
sequencer's pin, not the latch's own decision.

*Cause.* The row measured the wrong node: what decides a read of 1 is
whether BL stays above the trip of the inverter that reads it.

*Fix.* The read of 1 is now judged as BL0 where the latch's own enable has
fallen through 10%, less the trip of the very inverter on BL0 in that
sample (read_window_one). A DC sweep of that inverter in the same run
failed first: the whole bench needed gmin stepping at every point of the
sweep, and the run took 234 s instead of 48 s (ff, sample 1). The trip is
therefore taken in the same transient while the sequencer is held in
reset: a behavioural source forces BL0 from 0 to VDD and back in 6 ns each
way through 0.1 ohm, and the trip is the mean of the two crossings of the
inverter's output with its input, which cancels the lag (38 to 56 mV each
way at ff). Outside the ramp the source's control sits at -1 V, where it
carries no current and adds no conductance. A 4 ns ramp moved the trip by
3 mV. A replica inverter was not used, since it has its own mismatch draw.

The setup row (read_window_setup) now runs from the latch node rising
through the highest switching point that benches/latch_switch.sp found to
the latch's own enable falling through 90%, the instant at which that
bench reads the latch node. Over the five corners and 30 samples each
(``signoff sim benches/blocks.toml latch_switch --samples 30``, schematic)
the switching point spans 0.351 (sf, sample 22) to 0.721 of VDD (fs,
sample 20), and the bench takes 0.73. The figure is the highest latch
node at a close that still latched 0; at ss the lowest that latched 1 sat
350 to 440 mV higher, because the latch there regenerates slowly from near
its switching point within the 4 ns close of that bench (2.4). In a read of
0 the latch node then runs on to VDD long before the close.
tests/test_read_window_measures.py holds both figures to signals of known
crossings.

The new rows at every corner, worst of 30 samples (sample in brackets),
from CI-1225 (README section 3; read_window with drawn cells and the
extracted line loads):

======  ================  ==================  ==================
corner  setup_ns          one_margin_mv       trip, mV
======  ================  ==================  ==================
tt      1.35 (3)          604 (8)             790 to 878
ss      3.57 (3)          550 (8)             696 to 782
ff      0.83 (3)          638 (8)             925 to 996
sf      3.48 (3)          667 (8)             579 to 665
fs      1.56 (9)          387 (8)             862 to 948
======  ================  ==================  ==================

Sample 8 has the highest trip at every corner and sets the read-of-1
margin; at fs, where the weak NMOS and strong PMOS raise the trip
furthest toward VDD (948 mV, 0.70 of VDD), the margin is smallest. The old setup
row read 1.00 ns at ff against the sequencer's SAE pin; on the latch's own
enable and the latch node it reads 0.83 ns.

10.3 Window benches over their time
-----------------------------------
*Failed.* The two window benches took 268 of the 585 CPU minutes of the
whole sign-off, 45 to 80 s a sample. A read_window run spent about a third
of its time points idle at the 0.25 ns step cap and a whole third access
that only clocked the capture flops.

*Cause.* Each bench ran at 20 MHz with a 20 ns reset, though every window
is timed by the sequencer's taps, not by the clock, and the bitline is
held low between accesses.

*Attempts.* Step control was tried on the compressed read_window bench at
ff, sample 1, against trtol=1 with the 0.25 ns cap: trtol=2, 3 and 7 moved
the setup margin by +23, -8 and +48 ps; a charge tolerance of 1e-15 C with
the default trtol moved it by +14 ps for 6% fewer iterations, and 1e-16 C
held it within 1 ps but took 41% more; a 1 ns cap left the setup alone but
moved the trip by 42 mV, because the cap is what resolves the inverter on
the slow trip ramp.
Device bypass cut the load time by 40% with the same figures in that
sample, but stays off, as in the macro benches (4.2).

*Fix.* The step control stays, and the timeline is shortened: a short
reset (the trip ramp in read_window), the accesses one period apart with a
period set by the supply (12 ns at 1.65 V, 18 ns at 1.5 V, 50 ns at
1.35 V and 60 ns below 1.3 V), and an end just after the last capture or
held watch. Rows read_window_whole and write_window_whole hold every window
of every access whole before the next edge or the held watch. The
write_window rows no longer claim a read after the write, which the bench
never made: they hold the written state over the last 2 ns of each period.

Two first cuts moved the sequencer's windows at ss. With the clock falling
at half the period, 15 ns after the edge and inside the 21 ns access, the
first write's WLA window moved by 80 ps (sample 2); the clock now falls,
and the inputs change, 3 ns before the next edge, as they do after every
window at 20 MHz, and that write then read 1.8847 ns against 1.8848. With
30 ns between two writes at ss, about five taps after the first write's
last window, the second write's margin moved by -47 to -74 ps, and by
4 ps with 50 ns, so 1.35 V keeps the 50 ns period. The read of 0 at ss
also showed how far the present step control is from exact there: moving
only the reset and the first edge by 7 to 8 ns, far ahead of the access,
moved the setup margin of sample 8 by 40 ps, and the capped bench and the
shortened one differed by up to 0.1 ns in that figure at ss, in single
samples run side by side with the same cells.
The comparison against the capped benches was made on single samples
only; the whole 30 samples at every corner were not run both ways, so the
20 ps agreement is shown for the write margins (within 0.1 ps at ss,
sample 2) and not for the read's setup margin at ss, where the capped
bench is itself no reference to 20 ps. The setup margin there is 3.5 ns
or more, so 0.1 ns does not decide the row.

The time of a sample, ngspice's elapsed total with six runs at a time on
the 8 cores, before (CI-1224: schematic cell, 20 MHz timeline, capped) and
after (CI-1225: drawn cells, shortened timeline, the operating point sent
straight to gmin stepping):

=================  ================  ================================
bench              CI-1224, s        CI-1225, s (slowest corner)
=================  ================  ================================
read_window        45 to 80          47 to 67 (sf)
write_window       41 to 58          36 to 62 (sf)
=================  ================  ================================

The drawn cells took back most of what the shorter timeline saved: 31
drawn cells add their wiring nodes and couplings to each deck, and the
whole 300 samples still take 260 CPU minutes, 141 of them for
read_window (design notes 12.4).


11. Hold and the model
======================

11.1 Hold current counted at VSSA alone
---------------------------------------
*Failed.* The hold bench took the array's current out of VSSA alone
(0.031 nA/bit at ff in CI-1224), and its lone cell and the array_hold
bench held every bitline high, which the macro never does.

*Cause.* Every bitline is held low between accesses. The leakage from
VVSS, which rowdec holds high from VDD, through M10, X and M9 leaves the
array through the bitlines into the column I/O's pull-downs and never
reaches VSSA.

*Fix.* Every hold bench holds the bitlines low as the macro does and
takes the array's current where it is fed, VDDA and the 16 VVSS lines
(scripts/array_hold_bench.py writes both decks). In the macro no source
may stand between blocks, so each VVSS line's current is read off the
drain currents of rowdec's XM15, XM9 and XM10 (the BSIM4 instance terms
id, ibd, igidl and isub). That reading was checked once against 0 V
ammeters between rowdec, coldrv, colio and the array in a copy of the
macro top outside the repository (hold at ff). The bitline readings
equalled the ammeters to six digits; the VVSS reading was 1.4% below
them, 5.9 pA in every row alike, so the array figure reads 0.5% low. The
only other devices on the line are the gates of XM17 and XM18, whose
charge still moves 4 us into hold while the node between the two off
PMOS of the WL driver settles; the instance terms do not include it. The
ammeters' balance, VDDA and VVSS in against VSSA, BL, WL, WLA and WLB
out, closed within 0.44%. The low lines were not read off their drivers:
on the WLA lines the drain current of the on NMOS, with microvolts across
it, came out up to 2.7 times the ammeter's. The array_hold bench meters the
sources of its own line drivers instead and closes its balance within
0.2%. The hold bench also integrates with Gear: with the trapezoidal rule
its 20 ns hold steps rang from point to point on the clock input, 150 uA
either way on VDD. The trapezoidal averages were within 1% of Gear's (the
VVSS current within 1.8%), and Gear costs 30 s more a run.

The figures below come from ``signoff sim signoff/ottram.toml hold
--corner ff``, ``signoff sim signoff/array.toml array_hold --corner C`` at
tt and ss, and the whole ``signoff run signoff/array.toml`` at ff
(extracted array, runs of 25 December 2026).

==============================================  =============  ======  ======
figure                                          ff             tt      ss
==============================================  =============  ======  ======
hold: array, VDDA and VVSS, nA/bit              0.0342
hold: of which the VVSS lines, nA/bit           0.0130
hold: out of VSSA alone, nA/bit                 0.0305
hold: whole macro, VDD and VDDA, nA/bit         0.450
hold: lone cell storing 1 / 0, nA               0.028 / 0.038
array_hold: VDDA and VVSS, nA/bit               0.0291         0.0087  0.0073
array_hold: of which the VVSS lines, nA/bit     0.0084         0.0038  0.0031
array_hold: out of VSSA alone, nA/bit           0.0270         0.0087  0.0073
array_hold: balance, in less out, % of in       0.02           0.20    0.16
==============================================  =============  ======  ======

The whole macro's standby at ff is 115 nA, 110 of them on VDD: the
periphery, not the array, sets the standby current. The hold bench takes
it in one state: after a read of 0x5 from row 12, word 1, with the inputs
held at that read's values. The periphery's standby depends on the last
access and the input levels, so 0.450 nA/bit is not a bound.

11.2 Read edge of the sequencer bench taken from the write
----------------------------------------------------------
*Failed.* The sequencer bench's margin_sae_wlen read -36 ns at ss and
1.2 V.

*Cause.* Its read edges were searched from 120 ns, 5 ns before the read's
clock edge. At 1.2 V the write's WLEN falls 47.7 ns after its own edge, at
122.7 ns, and the measure took that fall for the read's.

*Fix.* Every read edge is searched from the read's own clock edge at
125 ns, and the bench prints the read's WL width, wlen_read_ns, which a
fall of the write would make negative. It also prints tap_ns, the mean
delay of one tap from tap 1 to tap 10 of the write (kit cells, 10 fF and
15 fF loads; ``signoff sim benches/blocks.toml seq --corner C``, the
last with ``--at vdd=1.2``).

=============================  =====  =====  =====  ==========
figure                         tt     ss     ff     ss, 1.2 V
=============================  =====  =====  =====  ==========
tap_ns                         0.787  1.749  0.493  4.454
margin_sae_wlen, ns            0.88   1.91   0.56   4.73
wlen_read_ns                   3.80   8.42   2.38   21.62
margin_rest, ns                40.8   29.8   44.2   0.037
=============================  =====  =====  =====  ==========

At 1.2 V the last tap still falls only 0.037 ns before the next edge
(margin_rest), as the design review traced.

11.3 Failure probability beyond its samples
-------------------------------------------
*Failed.* The model quoted bit-failure probabilities from normal fits of
16 and 32 mismatch samples taken 13 to 38 sigma out, and printed 0 below
double precision; the datasheet drew them on a 1e-30 floor.

*Cause.* 16 samples resolve a tail down to about 1.6 sigma; a normal fit
carried further says nothing the samples bear out, and the sequencer that
sets the write windows carries no mismatch.

*Fix.* The model quotes each margin as its distance from zero in sigma
with its sample count, and a probability only as the bound the samples
allow (Clopper-Pearson at 95%, 8.9% for 32 samples and 17% for 16 with
none failing). The datasheet's model section also states that the clock
to WL, 83 to 87% of the modelled access, is a measured transistor delay,
and that the bitline term is the model's only equation.

11.4 Tap columns at fixed places
--------------------------------
*Latent.* The array script placed its tap columns after columns 4 and 10
whatever the array's width: at 32 columns a diffusion would lie 36.95 um
from a tap contact, against the kit's latch-up reach of 15 um (LU.2 and
LU.3 in Magic's sky130A.tech, from the tap's contact).

*Fix.* The script places as few tap columns as keep every diffusion
within that reach of a tap contact of its kind, with the gaps as even as
the edges that share no VVSS contact allow, and asserts the reach on the
drawn positions. The 16 x 16 array keeps its taps after columns 4 and 10
(the GDS is unchanged, checked with KLayout's layout compare; worst
10.19 um) and passes ``signoff run signoff/array.toml`` whole. At 32
columns the taps go after columns 6, 12, 18 and 24 (worst 12.38 um), at
64 columns after every sixth to eighth (13.11 um).

12. Step control and run time
=============================

12.1 Steps that time the kit gates late
---------------------------------------
*Failed.* Every macro bench capped its step at 0.25 ns (4.2). Against a
reference run with 0.05 ns steps and tight tolerances (trtol = 1, chgtol
= 1e-16 C), the capped runs timed the sequencer late. In the read bench at
tt the access read 4.944 ns against 4.789 ns, and the VVSS drop 33.1 mV
against 19.5 mV. In the first write of the pattern at ss the chain's last
tap rose 1.12 ns late (about 0.11 ns a tap) and WL fell 1.19 ns late. A
0.1 ns cap gave the same access at tt as 0.25 ns (4.946 ns), so halving
the cap had hidden the error rather than shown it.

*Cause.* A kit gate's edge takes about 0.3 ns at ss, and a 0.25 ns step
puts one or two points on it; the trapezoidal rule then overshoots (tap 4
reached 1.388 V on a 1.35 V supply) and each edge comes out late. The
truncation-error test cannot ask for a shorter step, because the default
charge tolerance (1e-14 C) exceeds the whole swing of these nodes. A
tighter charge tolerance over the whole run, with the cap lifted to 2 ns,
came nearer (chgtol = 1e-15 C: 4.837 ns at tt, tap 10 0.24 ns late at ss)
but took more steps than the capped run and rejected a quarter of them.

*Fix.* benches/stepping.py runs each macro deck in ngspice's shared
library and shortens any step that ngspice proposes while the sequencer is
busy (its busy net or its last tap above a tenth of VDD), for 3 ns after,
and for 3 ns after each rising clock edge; elsewhere the step may grow to
the deck's own limit (2 ns, 20 ns in the half-select hold). The benches
that time edges or take a margin (read, order, half_select, and the
model's decks) take 0.05 ns there:
every edge of the first write at ss then falls within 25 ps of the
reference, and the orderings within 6 ps. The read access at ss is
10.12 ns, where the capped bench gave 10.71 ns. The benches judged on
bits and averages (checkerboard, pattern, power) keep
0.25 ns while the sequencer works, the accuracy of the capped runs, since
0.05 ns there would cost 2.3 times the capped run's steps.

12.2 Idle cycles at the step cap
--------------------------------
*Cost.* With the cap held through the whole period, about 160 of the 225
steps of a cycle at tt fell in its idle part.

*Fix.* The stepping runner above. Against the capped decks, on the same
netlists (``signoff sim``, extracted array): the read bench at tt read its
access within 2.5 ps and its VVSS drop within 0.03 mV in 85 s instead of
143 s; the pattern at ss and sf read all 152 bits exactly as the capped
runs did, and its run at ss took 1,909 s against 2,342 s beside it, so
the gain at ss, where the access fills half the period, is a fifth. The
orderings that the pattern printed moved by up to 0.20 ns between the two
(up to 0.05 ns at sf and 0.20 ns at ss), within the capped run's own error above,
so they now come from the order bench at 0.05 ns.

12.3 Half-select excursion read low with 0.25 ns steps
-------------------------------------------------------
*Failed.* With the step held at 0.25 ns while the sequencer works, the
half_select bench read 7.47% of VDD at ss; with 0.05 ns it read 8.57%,
and the capped CI run of c178ec6 (a 20 ns cap and the truncation-error
test alone) 8.22%.

*Cause.* The drop of a half-selected cell follows the rise of its write
line and the charge that X shares with the floating node within a few
hundred ps; steps of 0.25 ns smooth the edge of the line and the share.

*Fix.* half_select runs at 0.05 ns while the sequencer works, like the
timing benches. The whole extraction, couplings kept, gave 8.71% at ss
against 8.57% for the reduced one (R7; ``-D extraction=array16x16``, both
at 0.05 ns). The column driver's dip on a WLA column at ss over 30
samples spans 4.81 to 6.01% of VDD against 5.40% without mismatch (sigma
0.33%), so mismatch adds about 0.6% of VDD to the worst of 30 (R2;
``signoff sim benches/mismatch.toml coldrv --corner ss`` and ``signoff
sim benches/blocks.toml coldrv --corner ss``, revision 1e59cb5, schematic
cell with the drawn junctions; before the junctions followed the drawing
the same runs gave 4.32 to 5.39% against 4.85%).

At 1.65 V, the supply of the two rows added for the crossings, the
reduced extraction reads 8.84% at ss (0 C) and 8.14% at fs (70 C), and the
whole extraction 8.95% at ss (sim runs of half_select at ``--at
vdd=1.65``, revisions 620170a and 1e59cb5, whose netlists are the same).
The worst excursion is therefore ss at 1.65 V, 1.05% of VDD below the
limit on the whole extraction and 1.16% on the reduced one that CI runs:
outside the 1% band that calls for a smaller X diffusion (1.1), but not by
much, and the mismatch share above would bring the worst of 30 cells to
about 9.6%. The X diffusion is left as drawn here; it is the first
change to make when the array is next drawn, and every run of the
half-select rows is to be read against this margin.

12.4 Where the run's time goes
------------------------------
*Cost.* One read_window sample at ss (sample 1), run once more from the
deck of its ``signoff sim`` run with ngspice's ``rusage all``: 8 s to read
and expand the deck (388,821 lines from about 2,000 MOS, 12,593
equations), then 79.6 s of analysis, 67.4 s of it evaluating devices. Of
that, the operating point took 21.6 s: its direct attempt ran the full
100 iterations without converging (the kit flops and the cells held by
.ic) before gmin stepping found it. The transient took 1,121 time points,
239 of them rejected by the tight truncation-error test, at 4.5 Newton
iterations each. A macro run spends 29 s of CPU before its first step (the
read bench at tt) and about 0.12 s a step after it, almost all of it in
the devices: the kit's transistor is a subcircuit whose model card is
copied for every instance, about 0.8 MB each (a deck of 1,000 nfet_01v8
held 795 MB), which is also why a macro run holds 3.4 GB.

*Attempts.*
Skipping the direct attempt (``.option noopiter``) cut the operating
point of that deck from 29.8 to 12.3 s of CPU in a pair of short runs, and
its figures came out the same to six digits; two write_window samples at
ff moved by 5 ps at most and two write samples at ss not at all. The
window and write benches take it.

Device bypass on the same read_window sample saved no time and moved the
setup margin by 29 ps and the read-of-1 margin by 1.8 mV, so the window
benches keep it off. On the read bench at tt it cut the CPU time from 217
to 171 s with the access within 0.1 ps and the VVSS drop within 0.02 mV.
The half-select excursion once moved by 1% of VDD with bypass (design
review, section 3), so the benches that time edges or take a margin keep
it off; the pattern and the checkerboard, judged on their bits, take it.
With bypass on, the pattern read all 152 bits right at ss and at sf, as
the stepped runs without it and the capped runs had (sim runs of revision
620170a with bypass on in the fixture), in 1,483 and 1,420 s of CPU
(11,110 and 10,706 steps, 19 and 23 s of them before the first step).

*State.* The whole CI run (CI-1225, README section 3) took 91
minutes and about 515 CPU minutes with six runs at a time, against 102
and 585 at CI-1224, with more checked than then: the half-select rows at
1.65 V, every half-select run at 0.05 ns steps, the order bench at five
corners and the drawn cells in the write and window benches. The
project's target of 60 minutes is missed and stays open in signoff/pending
(ci:minutes). What is left is simulated work: 260 CPU minutes in the
300 window samples, 117 in the six pattern runs and 41 in the seven
half-select runs. Not tried yet: the stepping runner in the window
benches, whose idle periods between accesses still step at 0.25 ns under
trtol = 1 (about a fifth of their time points at ss); one deck a sample
for the read and the write window, which would read the deck and solve
the operating point once instead of twice (about 20 s a sample); and more
runs at once, which the 3.4 GB of a macro run rules out on this machine
while six macro runs can meet. Sections 12.5 to 12.8 take these up.

12.5 Operating points held by switches
--------------------------------------
*Cost.* The half_select bench starts from a DC operating point, so that
every X node sits at its leakage level, with every cell's Q and QB held by
.ic. In CI-1225 each run spent 136 to 535 s of CPU before its first step,
42% of the bench's CPU time. Runs of the operating point alone with
``.option acct`` showed that the price of each iteration was the problem,
not their number: at fs the direct attempt converged in 52 iterations, at
ss it ran its 100 and dynamic gmin stepping 101 more, but each iteration
cost 0.44 to 0.54 s against 13 ms for a transient one. At every iteration
of the operating point ngspice holds each .ic node by clearing that node's
row, looking up each of the deck's 24,145 equations in it (ZeroNoncurRow in
ngspice's cktload.c), 12 million look-ups an iteration for 512 .ic nodes.
This is the slowness of 4.1.

*Attempts.* Each was a run of the operating point alone at ss and fs,
1.35 V, which took 96 s at ss and 23 to 28 s at fs with .ic.
``.option noopiter`` with .ic: 55 s at ss, 43 s at fs. .ic on Q alone: 52
and 15 s. .nodeset in place of .ic on Q and QB: 26 and 24 s. A .nodeset of
every cell node at the operating point's own values, the best that a hold
solution of one cell could give: 55 s at fs, and at ss gmin stepping drew
the released cells off their data (Q off by 1.35 V, X by 0.89 V) in 129 s,
so that start was not built. With .ic and uic the first point has every X
node and both nodes of every sense latch at 0 V, and with the sequencer in
reset and the supplies ramped over 5 ns, X still lay up to 181 mV below its
leakage level at 24 ns, just before the first input changes. The same was
seen on the window bench (a uic start left X of the cells storing 0 at
0.68 V at 16.5 ns, against 0.88 V from the operating point, at ss). A
behavioural source holding Q and QB gave the same operating point in 1.3 s
at fs but made every transient iteration about a tenth dearer. Switches
without ``on`` are left open by ngspice until its last iterations, and at
fs the sense latches then landed on their other state.

*Fix.* A switch from each held node to its level, given ``on`` so that it
holds from the first iteration, opened by a source within the first
picosecond, with roff = 1e15 ohm, under 2 fA on a node once open
(scripts/cell_hold.py). The switches are part of the bench's start, as
the .ic lines were: they open before any stimulus moves, and none stands
in or between the macro's blocks while it works. A switch on a name that
does not exist would make ngspice a new node that holds nothing, with no
warning, so both runners refuse a deck whose held node is no inner net of
the instance path it names (cell_hold.check_held); the array-hold deck,
a plain deck, reads every held node in its own measures. The half_select stimulus holds every Q and QB so,
and the bench holds the four sense latches low, where every .ic start had
left them; on the first switched run at 1.65 V some came up high. The
operating point takes 53 iterations at fs and 201 at ss, in 1 to 3 s. Sim
runs of the old and new decks side by side: setup_cpu_s fell from 141.1
to 17.9 s (ss), 37.0 to 13.4 (fs), 133.0 to 16.1 (ss, 1.65 V) and 52.0 to
13.8 (fs, 1.65 V), cpu_s from 1,190 to 917 s over the four. Against the
.ic operating point, the first accepted point differs by under 0.0001 mV
on Q and QB, at most 0.014 mV on X and 0.028 mV on the sense latches.
disturb_pct is unchanged at 8.57102 (ss), 8.83953 (ss, 1.65 V) and 8.13914
(fs, 1.65 V), and reads 8.28507 against 8.28524 at fs. The bench's own
capture flops are not held: the .ic start left them low at ss and high at
fs, the new start leaves them low at fs and 1.35 V, and no figure reads
them before the first rising edge sets them.

The window benches (about 100 held nodes a deck), the write bench (62)
and the array-hold bench (512) hold their cells the same way. In pairs of
runs of the same sample, the operating point and deck reading fell from
10.7 to 6.2 s (read_window, ff), 8.3 to 5.7 s (write_window, ff), 10.5 to
6.3 s (read_window, ss) and 9.0 to 6.2 s (write_window, ss); the array-hold
run at ff from 28.0 to 22.0 s of ngspice's elapsed time. Against the .ic
decks on all 30 samples (sim runs at ff and ss of both, against the same
runs of revision 9d6cb15): at ff every margin within 5 ps and 0.1 mV and
each whole-access figure within 11 ps; at ss the read's setup and read-of-1
margins within 0.1 ps and 0.1 mV, and the write times of the write bench
the same to the printed digit. At ss the write_window margins moved by
more than 10 ps in 5 samples (write 0) and 21 (write 1), by up to 100 ps,
and the end of the second read by up to 190 ps in 7: once the switches
open, the steps fall elsewhere, and at ss a late tap of the kit chain is
timed only to about 0.1 ns by a 0.25 ns cap (12.7, and 10.3 for the same
spread from moving the reset). The hold figure at ff moved from 0.029058
to 0.02906 nA/bit.

In the whole run CI-1226 the half-select excursion at ff read 7.912% of
VDD against 7.775% in CI-1225. Sim runs at ff of the .ic deck (revision
9d6cb15) and of the switched one, each saving 1,625 nodes at the first
point, reproduced both figures and found every cell node, every sense
latch and every sequencer flop within 0.01 mV; only the bench's capture
flops started the other way (low before, high now). They drive no node
of the macro, so the 0.14% of VDD is taken to come from where the steps
fall around their first clock edge: the excursion is a peak taken at
0.05 ns steps, of the order of the spread between step rules in 12.3, and
2.1% of VDD under the limit either way. The flops are not held yet. In
the same run the worst write-1 margin of the write_window bench read
0.76 ns at sf against 0.60 ns, and 1.45 at ss against 1.49, while the
row's worst, at ff, was unchanged; 12.7 gives why the window margins at
the slow corners are timed only to about 0.1 ns.

12.6 One deck for both window benches
-------------------------------------
*Failed.* read_window and write_window simulate the same sequencer and
periphery, and each sample read its deck and solved its operating point
twice, so one deck a sample was built that reads two words and then
writes one (scripts/window_bench.py, not kept). It cost more than the two
decks: 93.6 s of CPU at ff, sample 5, against 48.2 and 38.5 s for
read_window and write_window run beside it.

*Cause.* The transient, not the start, is most of a sample, and its cost
is the number of steps times the devices at each. The merged deck must
hold the drawn cells of both benches (74, against 46 and 31) through all
four accesses, so each of its 1,238 steps cost 62 ms against 52 and 47 ms,
and the reading and the operating point it saves (about 8 s) were less than
that. Writing on the read column instead (61 cells) would break even at
best. Its figures also moved: reads placed after the writes saw twice the
droop on BL0 in the read of 1 (35 against 17 mV at ff, sample 3), because
the write of 1 on the same column leaves the X node of every cell storing
1 at ground rather than at its leakage level; with the reads first and the
write on column 1, the read-of-1 margins stayed within 0.5 mV, the write
margins at ff within 25 ps, and the margins at ss moved by up to 80 ps.
A first cut, which wrote word 0 of row 0 on the read column with the
neighbours' states reversed, did not find its operating point in
dynamic gmin stepping at ff (true gmin stepping still ran after three
minutes); the cut above found it at ff and ss in the usual time, and a
uic start was not kept because it left X away from its leakage level
(12.5). The two benches stay as they were, and the one-deck start is
left.

12.7 Step rules of the window and write benches
-----------------------------------------------
*Result.* Four rules were run on the same samples of the window benches
(first on the one-deck bench of 12.6, then on the kept decks), with a
reference holding the step to 0.01 ns while the sequencer works:

* ``.tran`` cap 0.25 ns with trtol = 1 (the benches' rule): at ff,
  sample 5, setup 20 ps, write 0 19 ps and write 1 7 ps above the
  reference;
* the stepping runner, 0.05 ns while the sequencer works and 2 ns
  between accesses, trtol = 1: 32, 18 and 23 ps above the reference, for
  1.2 to 1.3 times the CPU time at ss;
* the stepping runner at 0.25 ns and 2 ns, trtol = 1: 5% less CPU than
  the cap, but at ss the setup margin moved by 85 ps and the write-1
  margin by 40 ps, and the trip of the read bench's inverter, taken on a
  slow ramp between accesses, moved by up to 20 mV unless the ramp was
  held fine too;
* chgtol = 1e-17 C with a 2 ns cap: 3,800 steps by 33 ns of the 65 ns run,
  stopped there, three times the capped rule's steps.

Between accesses at ss the delay chain is still recovering, so long steps
there move the next access: that, not the step inside an access, is what
the idle steps cost. The window benches keep the 0.25 ns cap with
trtol = 1: no other rule came nearer the reference for less CPU. The write
bench keeps its fixed 0.05 ns step: chgtol = 1e-17 C with a 2 ns cap read
its write times within 4 ps at ss (samples 24 and 27) but took 22.9 and
17.7 s of analysis against 15.0 and 17.5 s.

12.8 The run under an hour
--------------------------
*Failed.* The target of 60 minutes for the whole CI run on 8 cores is
missed after three recorded attempts: the stepping runner, the shortened
window benches, noopiter and bypass of 12.1 to 12.4 (91 minutes in
CI-1225); the switch-held operating points of 12.5 (81 minutes and 453
CPU minutes in CI-1226, every row's worst figure as in CI-1225, and 74.5
minutes and 416 CPU minutes in a second run of the same design); and the
one-deck window bench and the other step rules of 12.6 and 12.7, which
saved nothing. README section 3 gives each bench's time before and after.

*Cause.* What is left is transient work that the step rules need. The 300
window samples take 225 CPU minutes and the six pattern runs 115. A
pattern run was traced step by step (sim runs at tt and ss, revision
aee8c62, with a logging copy of the runner): 57% of its CPU at tt and 70%
at ss goes to Newton iterations in the 0.25 ns window while the sequencer
works, at 6.1 to 6.6 iterations a point and about 14.5 ms an iteration
(68% of it device evaluation, 19% refactoring the matrix). At tt, 3,458
of the 5,124 fine steps were already shorter than the cap by ngspice's own
truncation test, and 1,282 steps were rejected by it. Each input edge
costs about 9 steps of ngspice's breakpoint handling; the inputs already
change together, twice an access. Holding DIN through the reads and
ending the run 1 ns after the last capture removed 0.5% of the
iterations; taking 0.9 of ngspice's proposed step inside the window cut
the rejections but added as many accepted steps; bypass off cost 33% more
and ngspice's sparse solver three times as much. None was kept. Memory
caps the parallel runs: a macro run holds 3.3 GB, so six run at once, and
two of the 8 cores idle through the whole run, the 300 window samples
(1.6 to 1.7 GB each) included.

*State.* Not tried, with what each would give:

* the window rows, which are the project's own, in a configuration of
  their own run beside the macro's (four runs each, 20 GB in all), so that
  all 8 cores work: about 60 to 65 minutes by the CPU times above. Every
  configuration must include locked limits of its own name, which only
  the specification's owner can add;
* a memory reservation in the runners, so that signoff could run eight
  jobs and hold back a macro run while six hold memory: the window
  samples would then run eight at once, about 9 minutes less, but the
  hold bench, a plain deck of the whole macro, would run unreserved;
* cheaper iterations or less memory a run: device evaluation is two
  thirds of each iteration, and the kit's transistor carries every bin of
  its model for every instance, which sets the 3.3 GB; no deck of the
  project's changes either.
