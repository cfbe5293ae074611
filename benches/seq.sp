ottram_seq access sequence, write then read at 20 MHz
* ----------------------------------------------------------------------------
* seq.sp  sequencer edge timing on kit transistor cells
* ----------------------------------------------------------------------------
* Clock rises at 25, 75, 125 and 175 ns. The first edge falls in reset, the
* second writes, the third reads, the fourth writes and is cut by RST_N.
* Edge times are in ns from the 50% rise of CLK at the sequencer pin.

* supplies
Vdd  VDD 0 {vdd}
Vss  VSS 0 0

* stimulus sources
* Inputs change at the falling clock edge. toggle runs 0 1 0 1 and step
* 0 0 1 1 over the four cycles, so the write has ADDR 1010, WSEL 10,
* DIN 0101, the read ADDR 0101, WSEL 01, and the last write all ones.
Vclk     clk_source    0 PULSE(0 {vdd} 25n 0.2n 0.2n 24.8n 50n)
Vreset   reset_source  0 PWL(0 0 40n 0 40.2n {vdd} 178.5n {vdd} 178.7n 0)
Vtoggle  toggle_source 0 PWL(0 0 50n 0 50.2n {vdd} 100n {vdd} 100.2n 0 150n 0 150.2n {vdd})
Vstep    step_source   0 PWL(0 0 100n 0 100.2n {vdd})

* input drivers
Xbuf_clk   clk_source    VSS VSS VDD VDD clk   sky130_fd_sc_hd__buf_2
Xbuf_rst   reset_source  VSS VSS VDD VDD rst_n sky130_fd_sc_hd__buf_2
Xbuf_a0    step_source   VSS VSS VDD VDD addr0 sky130_fd_sc_hd__buf_2
Xbuf_a1    toggle_source VSS VSS VDD VDD addr1 sky130_fd_sc_hd__buf_2
Xbuf_a2    step_source   VSS VSS VDD VDD addr2 sky130_fd_sc_hd__buf_2
Xbuf_a3    toggle_source VSS VSS VDD VDD addr3 sky130_fd_sc_hd__buf_2
Xbuf_w0    step_source   VSS VSS VDD VDD wsel0 sky130_fd_sc_hd__buf_2
Xbuf_w1    toggle_source VSS VSS VDD VDD wsel1 sky130_fd_sc_hd__buf_2
Xbuf_we    toggle_source VSS VSS VDD VDD we    sky130_fd_sc_hd__buf_2
Xbuf_d0    toggle_source VSS VSS VDD VDD din0  sky130_fd_sc_hd__buf_2
Xbuf_d1    step_source   VSS VSS VDD VDD din1  sky130_fd_sc_hd__buf_2
Xbuf_d2    toggle_source VSS VSS VDD VDD din2  sky130_fd_sc_hd__buf_2
Xbuf_d3    step_source   VSS VSS VDD VDD din3  sky130_fd_sc_hd__buf_2

* sequencer
Xseq clk rst_n addr0 addr1 addr2 addr3 wsel0 wsel1 we din0 din1 din2 din3
+    a0 a1 a2 a3 sel0 sel1 sel2 sel3 d0 d1 d2 d3
+    wlen vlow wena wenb wpd0 wpd1 wpd2 wpd3 pre_b0 pre_b1 pre_b2 pre_b3 sae
+    VDD VSS ottram_seq

* next-stage loads
* Rowdec, coldrv and sense buffer their inputs; each PRE_B and WPD line
* reaches the gates of the four columns of its word and their wire.
Ca0    a0    0 10f
Ca1    a1    0 10f
Ca2    a2    0 10f
Ca3    a3    0 10f
Csel0  sel0  0 10f
Csel1  sel1  0 10f
Csel2  sel2  0 10f
Csel3  sel3  0 10f
Cd0    d0    0 10f
Cd1    d1    0 10f
Cd2    d2    0 10f
Cd3    d3    0 10f
Cwlen  wlen  0 10f
Cvlow  vlow  0 10f
Cwena  wena  0 10f
Cwenb  wenb  0 10f
Csae   sae   0 10f
Cpre_b0 pre_b0 0 15f
Cpre_b1 pre_b1 0 15f
Cpre_b2 pre_b2 0 15f
Cpre_b3 pre_b3 0 15f
Cwpd0  wpd0  0 15f
Cwpd1  wpd1  0 15f
Cwpd2  wpd2  0 15f
Cwpd3  wpd3  0 15f

.tran 20p 200n
.save v(clk) v(rst_n) v(wlen) v(vlow) v(wena) v(wenb) v(sae) v(xseq.tap_1) v(xseq.tap_10)
.save v(wpd0) v(wpd1) v(wpd2) v(wpd3) v(pre_b0) v(pre_b1) v(pre_b2) v(pre_b3)

* clock edges
.meas tran t_clock_write WHEN v(clk)={vdd/2} RISE=2
.meas tran t_clock_read  WHEN v(clk)={vdd/2} RISE=3

* write cycle
.meas tran t_vlow_rise WHEN v(vlow)={vdd/2}  RISE=1 TD=70n
.meas tran t_wlen_rise WHEN v(wlen)={vdd/2}  RISE=1 TD=70n
.meas tran t_wena_rise WHEN v(wena)={vdd/2}  RISE=1 TD=70n
.meas tran t_wena_fall WHEN v(wena)={vdd/2}  FALL=1 TD=70n
.meas tran t_vlow_fall WHEN v(vlow)={vdd/2}  FALL=1 TD=70n
.meas tran t_wenb_rise WHEN v(wenb)={vdd/2}  RISE=1 TD=70n
.meas tran t_wenb_fall WHEN v(wenb)={vdd/2}  FALL=1 TD=70n
.meas tran t_wlen_fall WHEN v(wlen)={vdd/2}  FALL=1 TD=70n
.meas tran t_rest      WHEN v(xseq.tap_10)={vdd/2} FALL=1 TD=70n
.meas tran t_tap_1     WHEN v(xseq.tap_1)={vdd/2}  RISE=1 TD=75n
.meas tran t_tap_10    WHEN v(xseq.tap_10)={vdd/2} RISE=1 TD=75n

.meas tran vlow_rise param='(t_vlow_rise - t_clock_write)*1e9'
.meas tran wlen_rise param='(t_wlen_rise - t_clock_write)*1e9'
.meas tran wena_rise param='(t_wena_rise - t_clock_write)*1e9'
.meas tran wena_fall param='(t_wena_fall - t_clock_write)*1e9'
.meas tran vlow_fall param='(t_vlow_fall - t_clock_write)*1e9'
.meas tran wenb_rise param='(t_wenb_rise - t_clock_write)*1e9'
.meas tran wenb_fall param='(t_wenb_fall - t_clock_write)*1e9'
.meas tran wlen_fall param='(t_wlen_fall - t_clock_write)*1e9'

* tap period
* One delay cell and its AND, the mean of the write's nine rising taps
* from tap 1 to tap 10.
.meas tran tap_ns param='(t_tap_10 - t_tap_1)*1e9/9'

* read cycle, word 1
* Every edge of the read is taken after the read's own clock edge: at ss
* and 1.2 V the write's WLEN falls only 2.4 ns before it.
.meas tran t_wpd_fall_read  WHEN v(wpd1)={vdd/2}   FALL=1 TD=125n
.meas tran t_preb_fall_read WHEN v(pre_b1)={vdd/2} FALL=1 TD=125n
.meas tran t_preb_rise_read WHEN v(pre_b1)={vdd/2} RISE=1 TD=125n
.meas tran t_wlen_rise_read WHEN v(wlen)={vdd/2}   RISE=1 TD=125n
.meas tran t_sae_fall       WHEN v(sae)={vdd/2}    FALL=1 TD=125n
.meas tran t_wlen_fall_read WHEN v(wlen)={vdd/2}   FALL=1 TD=125n
.meas tran t_wpd_rise_read  WHEN v(wpd1)={vdd/2}   RISE=1 TD=125n

.meas tran wpd_fall_read  param='(t_wpd_fall_read  - t_clock_read)*1e9'
.meas tran preb_fall_read param='(t_preb_fall_read - t_clock_read)*1e9'
.meas tran preb_rise_read param='(t_preb_rise_read - t_clock_read)*1e9'
.meas tran wlen_rise_read param='(t_wlen_rise_read - t_clock_read)*1e9'
.meas tran sae_fall       param='(t_sae_fall       - t_clock_read)*1e9'
.meas tran wlen_fall_read param='(t_wlen_fall_read - t_clock_read)*1e9'
.meas tran wpd_rise_read  param='(t_wpd_rise_read  - t_clock_read)*1e9'

* orderings
* overlap_preb_wpd is how long the precharge is on before the pull-down is
* off, negative when the pull-down lets go first.
.meas tran precharge_ns     param='preb_rise_read - preb_fall_read'
.meas tran overlap_preb_wpd param='wpd_fall_read - preb_fall_read'
.meas tran margin_preb_wlen param='wlen_rise_read - preb_rise_read'
.meas tran margin_vlow_wena param='wena_rise - vlow_rise'
.meas tran margin_vlow_wenb param='wenb_rise - vlow_fall'
.meas tran margin_wen_wlen  param='wlen_fall - max(wena_fall, wenb_fall)'
.meas tran margin_sae_wlen  param='wlen_fall_read - sae_fall'
* WL of the read, five taps; negative if a fall of the write were caught
.meas tran wlen_read_ns     param='wlen_fall_read - wlen_rise_read'
.meas tran margin_wlen_wpd  param='wpd_rise_read - wlen_fall_read'
.meas tran margin_rest      param='(t_clock_read - t_rest)*1e9'

* quiet outputs
* Largest excursion, in % of VDD, of outputs that must hold a level: every
* window low, every pull-down on and every precharge off in reset; SAE low
* and the bitline lines still in the write; the write controls low and the
* other words' bitline lines still in the read.
.meas tran peak_reset_wlen MAX v(wlen)   FROM=1n   TO=40n
.meas tran peak_reset_sae  MAX v(sae)    FROM=1n   TO=40n
.meas tran low_reset_preb  MIN v(pre_b1) FROM=1n   TO=40n
.meas tran low_reset_wpd   MIN v(wpd1)   FROM=1n   TO=40n
.meas tran peak_write_sae  MAX v(sae)    FROM=70n  TO=120n
.meas tran low_write_preb  MIN v(pre_b2) FROM=70n  TO=120n
.meas tran low_write_wpd   MIN v(wpd2)   FROM=70n  TO=120n
.meas tran peak_read_vlow  MAX v(vlow)   FROM=120n TO=170n
.meas tran peak_read_wena  MAX v(wena)   FROM=120n TO=170n
.meas tran peak_read_wenb  MAX v(wenb)   FROM=120n TO=170n
.meas tran low_read_preb   MIN v(pre_b0) FROM=120n TO=170n
.meas tran low_read_wpd    MIN v(wpd0)   FROM=120n TO=170n
.meas tran quiet_peak_pct param='100/vdd*max(max(max(peak_reset_wlen, peak_reset_sae), max(vdd-low_reset_preb, vdd-low_reset_wpd)),
+ max(max(peak_write_sae, max(vdd-low_write_preb, vdd-low_write_wpd)), max(max(peak_read_vlow, max(peak_read_wena, peak_read_wenb)), max(vdd-low_read_preb, vdd-low_read_wpd))))'

* asynchronous reset during the last write
.meas tran t_reset_fall WHEN v(rst_n)={vdd/2} FALL=1 TD=170n
.meas tran t_reset_wlen WHEN v(wlen)={vdd/2}  FALL=1 TD=170n
.meas tran reset_wlen_fall param='(t_reset_wlen - t_reset_fall)*1e9'

.end
