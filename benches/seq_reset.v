// ----------------------------------------------------------------------------
// seq_reset.v  power-up reset test of the synthesised sequencer
// ----------------------------------------------------------------------------
// Every flop starts at X. RST_N is low from time 0 with the clock stopped
// low, and the address, word, write and data inputs are left undriven (X),
// as they may be at power-up. The outputs are printed twice: with RST_N
// still low, and after it has risen with the clock still stopped.

`timescale 1ns / 1ps

module seq_reset;

  reg        CLK   = 1'b0;
  reg        RST_N = 1'b0;
  reg  [3:0] ADDR;
  reg  [1:0] WSEL;
  reg        WE;
  reg  [3:0] DIN;

  wire [3:0] A;
  wire [3:0] SEL;
  wire [3:0] D;
  wire       WLEN;
  wire       VLOW;
  wire       WENA;
  wire       WENB;
  wire [3:0] WPD;
  wire [3:0] PRE_B;
  wire       SAE;

  ottram_seq dut (
    .CLK   (CLK),
    .RST_N (RST_N),
    .ADDR  (ADDR),
    .WSEL  (WSEL),
    .WE    (WE),
    .DIN   (DIN),
    .A     (A),
    .SEL   (SEL),
    .D     (D),
    .WLEN  (WLEN),
    .VLOW  (VLOW),
    .WENA  (WENA),
    .WENB  (WENB),
    .WPD   (WPD),
    .PRE_B (PRE_B),
    .SAE   (SAE)
  );

  task show(input [8*16-1:0] label);
    $display("sample %0s A=%b SEL=%b D=%b WLEN=%b VLOW=%b WENA=%b WENB=%b WPD=%b PRE_B=%b SAE=%b",
             label, A, SEL, D, WLEN, VLOW, WENA, WENB, WPD, PRE_B, SAE);
  endtask

  initial begin
    #20 show("reset_low");
    RST_N = 1'b1;
    #20 show("reset_released");
    $display("seq_reset done");
    $finish;
  end

endmodule
