* ----------------------------------------------------------------------------
* read.sp  read access and VVSS drop on a row of zeros
* ----------------------------------------------------------------------------
* Row 6 stores zeros in all 16 cells, so all of its read buffers pull on one
* VVSS driver; row 9 stores ones. Cycles 1 to 3 move every DOUT bit, and the
* access time is the worst clock-to-DOUT delay over those 12 edges.
* benches/stepping.py runs the deck with the step held at 0.05 ns while the
* sequencer works, so the edges of the access are timed to a few ps.
.include $ROOT/benches/fixture.spice
.include $ROOT/build/stim/read.spice

.tran 1n {t_end} 0 2n uic
.save v(in_clk) v(dout0) v(dout1) v(dout2) v(dout3) v(vvss6_read) v(xmacro.wl6)

* clock to DOUT
.meas tran access1b0 trig v(in_clk) val={0.5*vdd} td={tc1-5n} rise=1 targ v(dout0) val={0.5*vdd} td={tc1-5n} fall=1
.meas tran access1b1 trig v(in_clk) val={0.5*vdd} td={tc1-5n} rise=1 targ v(dout1) val={0.5*vdd} td={tc1-5n} fall=1
.meas tran access1b2 trig v(in_clk) val={0.5*vdd} td={tc1-5n} rise=1 targ v(dout2) val={0.5*vdd} td={tc1-5n} fall=1
.meas tran access1b3 trig v(in_clk) val={0.5*vdd} td={tc1-5n} rise=1 targ v(dout3) val={0.5*vdd} td={tc1-5n} fall=1
.meas tran access2b0 trig v(in_clk) val={0.5*vdd} td={tc2-5n} rise=1 targ v(dout0) val={0.5*vdd} td={tc2-5n} rise=1
.meas tran access2b1 trig v(in_clk) val={0.5*vdd} td={tc2-5n} rise=1 targ v(dout1) val={0.5*vdd} td={tc2-5n} rise=1
.meas tran access2b2 trig v(in_clk) val={0.5*vdd} td={tc2-5n} rise=1 targ v(dout2) val={0.5*vdd} td={tc2-5n} rise=1
.meas tran access2b3 trig v(in_clk) val={0.5*vdd} td={tc2-5n} rise=1 targ v(dout3) val={0.5*vdd} td={tc2-5n} rise=1
.meas tran access3b0 trig v(in_clk) val={0.5*vdd} td={tc3-5n} rise=1 targ v(dout0) val={0.5*vdd} td={tc3-5n} fall=1
.meas tran access3b1 trig v(in_clk) val={0.5*vdd} td={tc3-5n} rise=1 targ v(dout1) val={0.5*vdd} td={tc3-5n} fall=1
.meas tran access3b2 trig v(in_clk) val={0.5*vdd} td={tc3-5n} rise=1 targ v(dout2) val={0.5*vdd} td={tc3-5n} fall=1
.meas tran access3b3 trig v(in_clk) val={0.5*vdd} td={tc3-5n} rise=1 targ v(dout3) val={0.5*vdd} td={tc3-5n} fall=1
.meas tran t_access_ns param='1e9*max(max(max(max(max(max(max(max(max(max(max(access1b0,access1b1),access1b2),access1b3),access2b0),access2b1),access2b2),access2b3),access3b0),access3b1),access3b2),access3b3)'

* VVSS of row 6 while its word line is above 90%
* The behavioural source only reads nodes; it drives nothing in the macro.
bvvss6 vvss6_read 0 v='v(xmacro.wl6) > 0.9*vdd ? v(xmacro.vvss6) : 0'
.meas tran vvss_peak    max v(vvss6_read) from={tc1} to={tc2}
.meas tran t_wl6_high   when v(xmacro.wl6)={0.9*vdd} rise=1 from={tc1}
.meas tran vvss_drop_mv param='t_wl6_high > 0 ? 1000*vvss_peak : 0'
.end
