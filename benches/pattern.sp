* ----------------------------------------------------------------------------
* pattern.sp  full row and one word a row, both polarities
* ----------------------------------------------------------------------------
* benches/stepping.py runs this deck with the step held at 0.25 ns while the
* sequencer works and up to 2 ns while it idles. The bits are this bench's
* figure; the orderings of the access come from order.sp, whose finer step
* times the edges.
.include $ROOT/benches/fixture.spice
.include $ROOT/build/stim/pattern.spice
* Device bypass, off in the fixture, is on here: this bench is judged on
* its bits alone, and at ss and sf the pattern read every bit right with
* it (design notes 12.4), in a fifth less CPU time on the read bench.
.option bypass=1

.tran 1n {t_end} 0 2n uic
.end
