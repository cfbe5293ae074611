* ----------------------------------------------------------------------------
* checkerboard.sp  physical checkerboard written and read over 64 words
* ----------------------------------------------------------------------------
* benches/stepping.py runs the deck with the step held at 0.25 ns while the
* sequencer works, and up to the .tran limit while it idles.
.include $ROOT/benches/fixture.spice
.include $ROOT/build/stim/checkerboard.spice

.tran 1n {t_end} 0 2n uic
.end
