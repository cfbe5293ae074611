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

.tran 1n {t_end} 0 20n
.end
