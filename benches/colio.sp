* ----------------------------------------------------------------------------
* colio.sp  precharge and pull-down on a loaded bitline
* ----------------------------------------------------------------------------

* timing
* One tap of the sequencer: 1.6 ns at 1.35 V, 0.75 ns at 1.5 V, 0.45 ns at
* 1.65 V. A write from start: WPD stays high and PRE_B stays off, WL from
* +d to +10d, WLB from +6d to +9d. A read of the same cell 25 ns later: WPD
* falls at start, PRE_B is low to +2d, WL from +3d to +8d, WPD rises at +10d.
.param d       = {vdd > 1.6 ? 0.45n : (vdd > 1.4 ? 0.75n : 1.6n)}
.param edge    = 100p
.param start   = 2n
.param wl_on   = {start + d}
.param write   = {start + 6*d}
.param written = {start + 9*d}
.param wl_off  = {start + 10*d}
.param read    = {start + 25n}
.param pre_off = {read + 2*d}
.param rd_on   = {read + 3*d}
.param rd_off  = {read + 8*d}
.param restore = {read + 10*d}

* supply
Vsupply VDD 0 {vdd}

* drivers
Vpre   pre_in   0 pwl(0 {vdd} {read} {vdd} {read+edge} 0 {pre_off} 0 {pre_off+edge} {vdd})
Vwpd   wpd_in   0 pwl(0 {vdd} {read} {vdd} {read+edge} 0 {restore} 0 {restore+edge} {vdd})
Vwl    wl_in    0 pwl(0 0 {wl_on} 0 {wl_on+edge} {vdd} {wl_off} {vdd} {wl_off+edge} 0
+                       {rd_on} 0 {rd_on+edge} {vdd} {rd_off} {vdd} {rd_off+edge} 0)
Vvvss  vvss_in  0 pwl(0 0 {start} 0 {start+edge} {vdd} {wl_off} {vdd} {wl_off+edge} 0
+                       {read} 0 {read+edge} {vdd} {restore} {vdd} {restore+edge} 0)
Vwlb   wlb_in   0 pwl(0 0 {write} 0 {write+edge} {vdd} {written} {vdd} {written+edge} 0)
XPRE   pre_in   0 0 VDD VDD PRE_B sky130_fd_sc_hd__buf_2
XWPD   wpd_in   0 0 VDD VDD WPD   sky130_fd_sc_hd__buf_2
XWL    wl_in    0 0 VDD VDD WL0   sky130_fd_sc_hd__buf_2
XVVSS  vvss_in  0 0 VDD VDD VVSS0 sky130_fd_sc_hd__inv_2
XWLB   wlb_in   0 0 VDD VDD WLB   sky130_fd_sc_hd__buf_2

* column under test
* The sense on BL is its real load; its other inputs sit in hold.
XDUT   BL PRE_B WPD VDD 0 colio
XSENSE BL VDD VDD VDD 0 0 0 0 0 dout VDD 0 sense
Cwire  BL 0 20f

* column cells
* Row 0 stores 0 and is written to 1, so its QB pushes into X against the
* pull-down; the read of that 1 leaves BL high until the pull-down returns.
XC0  BL WL0 0 WLB VVSS0 VDD 0 sedf10t
XC1  BL 0   0 WLB VDD   VDD 0 sedf10t
XC2  BL 0   0 WLB VDD   VDD 0 sedf10t
XC3  BL 0   0 WLB VDD   VDD 0 sedf10t
XC4  BL 0   0 WLB VDD   VDD 0 sedf10t
XC5  BL 0   0 WLB VDD   VDD 0 sedf10t
XC6  BL 0   0 WLB VDD   VDD 0 sedf10t
XC7  BL 0   0 WLB VDD   VDD 0 sedf10t
XC8  BL 0   0 WLB VDD   VDD 0 sedf10t
XC9  BL 0   0 WLB VDD   VDD 0 sedf10t
XC10 BL 0   0 WLB VDD   VDD 0 sedf10t
XC11 BL 0   0 WLB VDD   VDD 0 sedf10t
XC12 BL 0   0 WLB VDD   VDD 0 sedf10t
XC13 BL 0   0 WLB VDD   VDD 0 sedf10t
XC14 BL 0   0 WLB VDD   VDD 0 sedf10t
XC15 BL 0   0 WLB VDD   VDD 0 sedf10t
.ic v(xc0.q)=0      v(xc0.qb)={vdd}
.ic v(xc1.q)={vdd}  v(xc1.qb)=0  v(xc2.q)={vdd}  v(xc2.qb)=0  v(xc3.q)={vdd}  v(xc3.qb)=0
.ic v(xc4.q)={vdd}  v(xc4.qb)=0  v(xc5.q)={vdd}  v(xc5.qb)=0  v(xc6.q)={vdd}  v(xc6.qb)=0
.ic v(xc7.q)={vdd}  v(xc7.qb)=0  v(xc8.q)={vdd}  v(xc8.qb)=0  v(xc9.q)={vdd}  v(xc9.qb)=0
.ic v(xc10.q)={vdd} v(xc10.qb)=0 v(xc11.q)={vdd} v(xc11.qb)=0 v(xc12.q)={vdd} v(xc12.qb)=0
.ic v(xc13.q)={vdd} v(xc13.qb)=0 v(xc14.q)={vdd} v(xc14.qb)=0 v(xc15.q)={vdd} v(xc15.qb)=0

* other columns of the word on PRE_B and WPD
* Each bitline is lumped: 16 M9 drains, the sense input and 20 fF of wire.
XL1  BL1  PRE_B WPD VDD 0 colio
XL2  BL2  PRE_B WPD VDD 0 colio
XL3  BL3  PRE_B WPD VDD 0 colio
CL1  BL1  0 30f
CL2  BL2  0 30f
CL3  BL3  0 30f

* control line wires
* Estimated: PRE_B and WPD span the four columns of a word.
Cpre   PRE_B 0 10f
Cwpd   WPD   0 10f

* measurements
.save v(BL) v(PRE_B) v(WPD) v(xc0.q)
.tran 20p {restore + 15n}
.meas tran pulldown  trig v(WPD) val={vdd/2} rise=1 targ v(BL) val={0.1*vdd} fall=1
.meas tran precharge trig v(PRE_B) val={vdd/2} fall=1 targ v(BL) val={0.9*vdd} rise=1
.meas tran bl_peak   max v(BL) from={write} to={wl_off}
.meas tran q_written find v(xc0.q) at={read}
.meas tran bl_read   find v(BL) at={rd_off}
.meas tran t_pulldown_ns    param='pulldown*1e9'
.meas tran t_precharge_ns   param='precharge*1e9'
.meas tran bl_write_peak_mv param='bl_peak*1e3'
.meas tran q_written_v      param='q_written'
.meas tran bl_read_v        param='bl_read'

.end
