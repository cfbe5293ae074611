* ----------------------------------------------------------------------------
* checkerboard.sp  physical checkerboard written and read over 64 words
* ----------------------------------------------------------------------------
* benches/stepping.py runs the deck with the step held at 0.25 ns while the
* sequencer works, and up to the .tran limit while it idles.
.include $ROOT/benches/fixture.spice
.include $ROOT/build/stim/checkerboard.spice
* Device bypass, off in the fixture, is on here: this bench is judged on
* its bits alone; with it the pattern read every bit right at ss and sf
* (design notes 12.4), and this bench all 256 at tt (CI-1225).
.option bypass=1

.tran 1n {t_end} 0 2n uic
.end
