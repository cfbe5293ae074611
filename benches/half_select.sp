* ----------------------------------------------------------------------------
* half_select.sp  excursion of every cell that no write touches
* ----------------------------------------------------------------------------
* The cells start from a DC hold state, so each X node sits at its leakage
* level. Word 1 is then written in rows 4, 11, 2 and 4 with alternating
* data, so every written column meets WLA after WLB and WLB after WLA; the
* last write keeps the clock high for 15 us. Every other cell of the array is
* watched from the first edge to the end, and the largest excursion of Q or
* QB from its rail is printed as a share of VDD.
* benches/stepping.py runs the deck with the step held at 0.05 ns while the
* sequencer works, and up to the .tran limit while it idles: with 0.25 ns
* steps the excursion read about 1.1% of VDD low at ss.
.include $ROOT/benches/fixture.spice
.include $ROOT/build/stim/half_select.spice

* cell hold
* The stimulus switches each Q and QB to its stored level for the operating
* point, and the switches open in the first picosecond (scripts/cell_hold.py).
* .ic held the same nodes, but ngspice rebuilds each .ic node's row against
* all 24,000 equations at every Newton iteration, about 30 times the cost of
* the iteration itself (design notes 12.5). Given "on", a switch holds from
* the first iteration; without it ngspice leaves it open until the last
* ones.

* sense latches
* The .ic start left every latch low at ss and fs, 1.35 and 1.65 V; with
* the cells switched, the solver's other path left some high at 1.65 V.
shold_latch0  xmacro.xsense0.latch     0         hold_on 0 hold_sw on
shold_latch1  xmacro.xsense1.latch     0         hold_on 0 hold_sw on
shold_latch2  xmacro.xsense2.latch     0         hold_on 0 hold_sw on
shold_latch3  xmacro.xsense3.latch     0         hold_on 0 hold_sw on
shold_latchb0 xmacro.xsense0.latch_bar hold_high hold_on 0 hold_sw on
shold_latchb1 xmacro.xsense1.latch_bar hold_high hold_on 0 hold_sw on
shold_latchb2 xmacro.xsense2.latch_bar hold_high hold_on 0 hold_sw on
shold_latchb3 xmacro.xsense3.latch_bar hold_high hold_on 0 hold_sw on

.tran 1n {t_end} 0 20n
.end
