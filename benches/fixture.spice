* ----------------------------------------------------------------------------
* fixture.spice  macro under test with its input and output stages
* ----------------------------------------------------------------------------
* The stimulus include drives the stim_* nets; kit buffers give the inputs a
* real source impedance and edge, and a kit flop per bit captures DOUT on the
* next rising clock edge. Buffers and flops run from their own supply, so the
* macro's current is i(vdd) plus i(vdda), and the array's alone i(vssa).

* simulator
* KLU roughly halves the run time of the 4,000-transistor macro. Device
* bypass stays off in the benches that time edges or take a margin;
* pattern and checkerboard, judged on their bits, turn it on (design notes
* 12.4). benches/stepping.py holds the step fine while the sequencer works:
* in steps of 0.7 ns the sense latch could land on its other state.
.option klu bypass=0

* supplies
vdd    vdd    0 {vdd}
vdda   vdda   0 {vdd}
vssa   vssa   0 0
vbench vbench 0 {vdd}

* input buffers
xbclk   stim_clk   0 0 vbench vbench in_clk   sky130_fd_sc_hd__buf_2
xbrst   stim_rst_n 0 0 vbench vbench in_rst_n sky130_fd_sc_hd__buf_2
xbaddr0 stim_addr0 0 0 vbench vbench in_addr0 sky130_fd_sc_hd__buf_2
xbaddr1 stim_addr1 0 0 vbench vbench in_addr1 sky130_fd_sc_hd__buf_2
xbaddr2 stim_addr2 0 0 vbench vbench in_addr2 sky130_fd_sc_hd__buf_2
xbaddr3 stim_addr3 0 0 vbench vbench in_addr3 sky130_fd_sc_hd__buf_2
xbwsel0 stim_wsel0 0 0 vbench vbench in_wsel0 sky130_fd_sc_hd__buf_2
xbwsel1 stim_wsel1 0 0 vbench vbench in_wsel1 sky130_fd_sc_hd__buf_2
xbwe    stim_we    0 0 vbench vbench in_we    sky130_fd_sc_hd__buf_2
xbdin0  stim_din0  0 0 vbench vbench in_din0  sky130_fd_sc_hd__buf_2
xbdin1  stim_din1  0 0 vbench vbench in_din1  sky130_fd_sc_hd__buf_2
xbdin2  stim_din2  0 0 vbench vbench in_din2  sky130_fd_sc_hd__buf_2
xbdin3  stim_din3  0 0 vbench vbench in_din3  sky130_fd_sc_hd__buf_2

* macro
xmacro in_clk in_rst_n in_addr0 in_addr1 in_addr2 in_addr3 in_wsel0 in_wsel1 in_we
+ in_din0 in_din1 in_din2 in_din3 dout0 dout1 dout2 dout3 vdd 0 vdda vssa ottram

* output wire and capture flops
cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f
cdout3 dout3 0 10f
xcap0 in_clk dout0 0 0 vbench vbench cap_q0 sky130_fd_sc_hd__dfxtp_1
xcap1 in_clk dout1 0 0 vbench vbench cap_q1 sky130_fd_sc_hd__dfxtp_1
xcap2 in_clk dout2 0 0 vbench vbench cap_q2 sky130_fd_sc_hd__dfxtp_1
xcap3 in_clk dout3 0 0 vbench vbench cap_q3 sky130_fd_sc_hd__dfxtp_1

* macro netlists above the listed cells
.include $ROOT/spice/wires.spice
.include $ROOT/spice/ottram.spice
