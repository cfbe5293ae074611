# ----------------------------------------------------------------------------
# constraint.sdc  timing constraints of the access sequencer
# ----------------------------------------------------------------------------

current_design ottram_seq

# clock
# 20 MHz, the specification's clock. The tree is propagated once built.
set period 50.0
create_clock -name CLK -period $period [get_ports CLK]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# port groups
proc sequencer_bits { name width } {
  set ports {}
  for { set bit 0 } { $bit < $width } { incr bit } {
    lappend ports [get_ports "$name\[$bit\]"]
  }
  return $ports
}
set data_inputs [concat [sequencer_bits ADDR 4] [sequencer_bits WSEL 2] \
                   [get_ports WE] [sequencer_bits DIN 4]]
set registers   [concat [sequencer_bits A 4] [sequencer_bits SEL 4] [sequencer_bits D 4]]
set windows     [get_ports {WLEN VLOW WENA WENB SAE}]
set bitlines    [concat [sequencer_bits PRE_B 4] [sequencer_bits WPD 4]]

# inputs
# The macro's inputs, RST_N among them, change at the falling clock edge
# and hold until the next one, driven by a kit buffer as in the benches.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay -clock CLK -max [expr { $period / 2 }] [concat $data_inputs [get_ports RST_N]]
set_input_delay -clock CLK -min [expr { $period / 2 }] [concat $data_inputs [get_ports RST_N]]

# output loads
# The next-stage loads of the sequencer bench: rowdec, coldrv and sense
# buffer their inputs; PRE_B and WPD reach four columns and their wire.
set_load 0.010 [concat $registers $windows]
set_load 0.015 $bitlines

# registered outputs
# Of the specification's 12 ns read access at the slow corner, the
# architecture's budget leaves 4.5 ns for A, SEL and D once decode and
# line (2.5), bitline (2.5), sense and latch (1.5) and the output (1.0)
# are taken. That they settle before the windows which use them open is
# a race between flops of one edge, judged by the transistor benches.
set_output_delay -clock CLK -max [expr { $period - 4.5 }] $registers
set_output_delay -clock CLK -min 0 $registers

# window outputs
# Every window opens and closes by itself, timed from CLK through the
# start flop and the delay chain, so these are true paths from CLK. Each
# must have closed, with the 2.5 ns of the decoder and line driver behind
# it, before the next edge. The min delay of 0 needs only that no window
# moves before the edge that starts it.
set_output_delay -clock CLK -max 2.5 [concat $windows $bitlines]
set_output_delay -clock CLK -min 0   [concat $windows $bitlines]

# self-timed clear
# The last tap clears the start and write flops through RESET_B. OpenSTA
# does not follow a flop's clear arc to Q, so the loop is open there and
# is timed at its end, as recovery and removal at RESET_B against CLK:
# the chain must be idle again before the next edge. For recovery the
# start flop's fall through the whole chain stands in for the real end of
# the clear, which reaches every tap from busy through one AND; either is
# about 20 ns inside the period at the slow corner. No path is false,
# since every path starts at CLK or at an input timed against it.
