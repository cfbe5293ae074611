// ----------------------------------------------------------------------------
// clkdlybuf4s50_unit_delay.v  delay cell of one tap, for logic benches
// ----------------------------------------------------------------------------
// The kit's model of sky130_fd_sc_hd__clkdlybuf4s50_1 is a plain buffer with
// no delay, so in a logic simulation all ten taps of the sequencer's chain
// would switch in one step and every window would be empty. This model
// stands in for it, one tap = 1 ns, so that a bench reads each window edge
// in taps. Compile it with SKY130_FD_SC_HD__CLKDLYBUF4S50_1_V defined, which
// keeps the kit's own model out. The delay is inertial, like the cell's: a
// pulse shorter than a tap does not pass.

`timescale 1ns / 1ps

module sky130_fd_sc_hd__clkdlybuf4s50_1 (
  output X,
  input  A
);

  buf #1 delay (X, A);

endmodule
