// ----------------------------------------------------------------------------
// ottram_seq.sv  self-timed access sequencer of the macro
// ----------------------------------------------------------------------------

module ottram_seq (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic [3:0] ADDR,
  input  logic [1:0] WSEL,
  input  logic       WE,
  input  logic [3:0] DIN,
  output logic [3:0] A,
  output logic [3:0] SEL,
  output logic [3:0] D,
  output logic       WLEN,
  output logic       VLOW,
  output logic       WENA,
  output logic       WENB,
  output logic [3:0] WPD,
  output logic [3:0] PRE_B,
  output logic       SAE
);

  localparam int TAPS = 10;

  // address and data registers
  // SEL is decoded ahead of its flops, so it switches glitch-free at the edge.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      A   <= '0;
      SEL <= '0;
      D   <= '0;
    end else begin
      A   <= ADDR;
      SEL <= 4'b0001 << WSEL;
      D   <= DIN;
    end
  end

  // self-resetting start and write flops
  // The registered WE is cleared with the start flop by the last tap, so
  // both rise only at a clock edge, while every tap is low, and fall (reset
  // aside) only once every tap is high.
  logic            start;
  logic            write;
  logic [TAPS:0]   tap;
  logic            clear_n;

  assign clear_n = RST_N & ~tap[TAPS];

  always_ff @(posedge CLK or negedge clear_n) begin
    if (!clear_n) begin
      start <= 1'b0;
      write <= 1'b0;
    end else begin
      start <= 1'b1;
      write <= WE;
    end
  end

  // delay chain
  // One kit delay cell and one AND a tap: about 0.75 ns at tt, 1.6 ns at
  // ss, 0.45 ns at ff and 4.3 ns at ss and 1.2 V. Windows open and close on
  // rising taps only. The cell is clkdlybuf4s50, not dlygate4sd3: the
  // slow-corner model of the latter's 0.42/0.5 um high-Vt PMOS is broken
  // (eight times its typical drive at ss), so its taps would not slow down
  // with the rest of the macro.
  // Every tap falls one gate after the start and write flops have both
  // cleared, so the chain is idle at once rather than after a falling
  // ripple as long as its rise, and the clear pulse of the last tap lasts
  // until both flops are low.
  logic busy;

  (* keep *)
  sky130_fd_sc_hd__or2_0 busy_gate (
    .A (start),
    .B (write),
    .X (busy)
  );

  assign tap[0] = start;

  for (genvar k = 1; k <= TAPS; k++) begin : chain
    logic delayed;

    (* keep *)
    sky130_fd_sc_hd__clkdlybuf4s50_1 delay (
      .A (tap[k-1]),
      .X (delayed)
    );

    (* keep *)
    sky130_fd_sc_hd__and2_0 clear (
      .A (delayed),
      .B (busy),
      .X (tap[k])
    );
  end

  // window opening and closing taps
  // A read opens WLEN two taps later than a write, after its bitlines
  // are precharged, and closes it earlier. At every change of write both taps
  // of a pair are equal, so the pair reads as the later tap and cannot
  // glitch.
  logic open_wlen;
  logic close_wlen;

  assign open_wlen  = tap[1] & (write | tap[3]);
  assign close_wlen = tap[10] | (tap[8] & ~write);

  // access windows
  // Each window is one kit gate, opened by a tap on a true input and closed
  // by a later tap on the inverted input (A_N), which crosses one inverter
  // more: no window comes out shorter than its taps, and no gate sees start
  // or write change unless a tap already holds its output low.
  (* keep *)
  sky130_fd_sc_hd__and3b_1 wlen_gate (
    .A_N (close_wlen),
    .B   (open_wlen),
    .C   (start),
    .X   (WLEN)
  );

  // Each write phase is three taps wide: with two, the written node was
  // still short of 90% when its line fell at tt, ff, sf and fs, even
  // without mismatch. VLOW opens on tap 0, so that every VVSS is low a tap
  // before WENA opens on tap 1; start and write rise together while every
  // other tap is low, so VLOW rises once.
  (* keep *)
  sky130_fd_sc_hd__and3b_1 vlow_gate (
    .A_N (tap[5]),
    .B   (tap[0]),
    .C   (write),
    .X   (VLOW)
  );

  (* keep *)
  sky130_fd_sc_hd__and3b_1 wena_gate (
    .A_N (tap[4]),
    .B   (tap[1]),
    .C   (write),
    .X   (WENA)
  );

  (* keep *)
  sky130_fd_sc_hd__and3b_1 wenb_gate (
    .A_N (tap[9]),
    .B   (tap[6]),
    .C   (write),
    .X   (WENB)
  );

  (* keep *)
  sky130_fd_sc_hd__and4bb_1 sae_gate (
    .A_N (tap[7]),
    .B_N (write),
    .C   (tap[3]),
    .D   (start),
    .X   (SAE)
  );

  // bitline precharge and pull-down, one pair a word
  // Every bitline is held low between accesses and through a write. A read
  // precharges only the four bitlines of its word, from start to tap 2,
  // lets them float until tap 10, two taps after WL has fallen, and pulls
  // them low again, so no access charges the twelve bitlines that it does
  // not read. One tap of precharge was too short at tt: the word select
  // arrives with start, and a bitline reached only half of VDD.
  // The two gates of a word switch together at start, so the pull-down
  // and the precharge of a column overlap for about a gate delay.
  logic read;

  assign read = start & ~write;

  for (genvar w = 0; w < 4; w++) begin : word
    logic precharge_off;
    logic pull_down;

    (* keep *)
    sky130_fd_sc_hd__nand3b_1 precharge_gate (
      .A_N (tap[2]),
      .B   (read),
      .C   (SEL[w]),
      .Y   (precharge_off)
    );

    (* keep *)
    sky130_fd_sc_hd__nand3b_1 pull_down_gate (
      .A_N (tap[10]),
      .B   (read),
      .C   (SEL[w]),
      .Y   (pull_down)
    );

    // Each driver reaches four column gates and their wire, about 15 fF.
    (* keep *)
    sky130_fd_sc_hd__buf_2 precharge_driver (
      .A (precharge_off),
      .X (PRE_B[w])
    );

    (* keep *)
    sky130_fd_sc_hd__buf_2 pull_down_driver (
      .A (pull_down),
      .X (WPD[w])
    );
  end

endmodule
