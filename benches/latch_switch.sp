ottram sense latch switching point, slow bitline under a train of closes
* ----------------------------------------------------------------------------
* latch_switch.sp  switching point of the sense mux and latch
* ----------------------------------------------------------------------------
* A bitline with 400 pF on it falls slowly through the skewed inverter's
* trip while SAE opens the latch for 6 ns and closes it for 4 ns, over and
* over. The latch node follows the skewed inverter's output through the mux
* while SAE is high; a close with it below the switching point latches 0,
* one above latches 1. The figure is the highest latch node at a close that
* still latched 0, and the lowest that latched 1 bounds it from above. A run
* in which no close latched 1 fails on t_first_high.
* A settled output and the latch node are equal, so this is also the
* switching point of the mux and latch path for a settled skewed inverter
* output. Near mid-rail the mux lags the ramp by about 50 mV and helps the
* node up as the latch closes, which puts the figure low by up to that much.
* The read_window bench takes the highest figure over the corners and
* samples as the level that the latch node must pass in a read of 0.

* timing
.param period = 10n
.param open   = 6n
.param edge   = 100p
.param start  = 5n
.param stop   = {vdd > 1.6 ? 1.5u : (vdd > 1.4 ? 2u : 8u)}

* supplies
Vsupply VDD    0 {vdd}
Vbench  vbench 0 {vdd}

* drivers
Vpre   pre_in  0 {vdd}
Vwl    wl_in   0 pwl(0 0 {start} 0 {start+edge} {vdd})
Vvvss  vvss_in 0 pwl(0 0 {start} 0 {start+edge} {vdd})
Vsae   sae_in  0 pulse(0 {vdd} {start} {edge} {edge} {open-edge} {period})
Vsel   sel_in  0 {vdd}
XPRE   pre_in  0 0 vbench vbench PRE_B sky130_fd_sc_hd__buf_2
XWL    wl_in   0 0 vbench vbench WL0   sky130_fd_sc_hd__buf_2
XVVSS  vvss_in 0 0 vbench vbench VVSS0 sky130_fd_sc_hd__inv_2
XSAE   sae_in  0 0 vbench vbench SAE   sky130_fd_sc_hd__buf_2
XSEL   sel_in  0 0 vbench vbench SEL0  sky130_fd_sc_hd__buf_2

* sense under test
* The other three inputs sit precharged and deselected.
XSENSE BL VDD VDD VDD SEL0 0 0 0 SAE DOUT VDD 0 sense
XFLOP  0 DOUT 0 0 vbench vbench flop_q sky130_fd_sc_hd__dfxtp_1
Cdout  DOUT 0 10f
.ic v(xsense.latch)=0 v(xsense.latch_bar)={vdd}

* slow bitline
* One cell reads 0 into 400 pF; its column's other cells are left out, as
* their leakage is nothing against the read current. BL starts at 70% of
* VDD, above the trip of the skewed inverter at every corner, with the
* precharge off, so the run spends its time near the trip.
XIO    BL PRE_B 0 VDD 0 colio
Cslow  BL 0 400p
XCELL  BL WL0 0 0 VVSS0 VDD 0 sedf10t
.ic v(xcell.q)=0 v(xcell.qb)={vdd} v(BL)={0.7*vdd}

* latch node at each close
* The behavioural sources only read nodes and drive their own. held follows
* the latch node while the latch's enable is above 90%, where the close
* starts, and keeps its value until the next opening. low_close and
* high_close show it while the latch sits at a settled 0 or 1 between
* closes, and high_flag marks a settled 1. A latch node at VDD is kicked
* above the rail as the close starts, so held can read above VDD on a close
* that latched 1; switch_high is only a loose bound.
Btrack 0 held i='v(xsense.sae_local) > 0.9*vdd ? 0.1*(v(xsense.latch) - v(held)) : 0'
Cheld  held 0 1p
Rheld  held 0 1g
Blow   low_close  0 v='v(xsense.sae_local) < 0.1*vdd && v(xsense.latch) < 0.1*vdd ? v(held) : 0'
Bhigh  high_close 0 v='v(xsense.sae_local) < 0.1*vdd && v(xsense.latch) > 0.9*vdd ? v(held) : vdd'
Bflag  high_flag  0 v='v(xsense.sae_local) < 0.1*vdd && v(xsense.latch) > 0.9*vdd ? vdd : 0'

.save v(BL) v(xsense.sense0) v(xsense.latch) v(xsense.sae_local) v(held) v(low_close) v(high_close) v(high_flag)
.tran 0.1n {stop} 0 0.5n
.meas tran switch_low  max v(low_close)  from={start} to={stop}
.meas tran switch_high min v(high_close) from={start} to={stop}
.meas tran t_first_high when v(high_flag)={vdd/2} rise=1
.meas tran switch_low_mv    param='t_first_high > 0 ? switch_low*1e3 : 0'
.meas tran switch_high_mv   param='switch_high*1e3'
.meas tran switch_share     param='t_first_high > 0 ? switch_low/vdd : 0'
.meas tran switch_step_mv   param='(switch_high - switch_low)*1e3'
.end
