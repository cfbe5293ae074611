* ----------------------------------------------------------------------------
* power.sp  average macro current, alternating writes and reads
* ----------------------------------------------------------------------------
* Every row but the written ones stores zeros, the case in which a write
* would push read-path current through the other rows' cells if their VVSS
* were high during the WLA phase. The average runs over eight write and read
* pairs from the first rising edge; it holds the sequencer, the periphery and
* the array, and leaves out the bench's buffers and capture flops.
* benches/stepping.py runs the deck with the step held at 0.25 ns while the
* sequencer works, and up to the .tran limit while it idles.
.include $ROOT/benches/fixture.spice
.include $ROOT/build/stim/power.spice

.tran 1n {t_end} 0 2n uic
.save i(vdd) i(vdda)
.meas tran i_vdd  avg i(vdd)  from={tc0} to={tc16}
.meas tran i_vdda avg i(vdda) from={tc0} to={tc16}
.meas tran i_avg_ua param='-1e6*(i_vdd+i_vdda)'
.end
