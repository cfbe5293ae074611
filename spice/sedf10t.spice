* ----------------------------------------------------------------------------
* sedf10t.spice  SEDF10T bitcell, data-aware power-gated 10T
* ----------------------------------------------------------------------------
* Junction areas and perimeters are those that Magic extracts from the drawn
* array (layout/array16x16.py) for an inner cell; 140 of the 256 cells carry
* exactly these. Cells on the array's edges or beside a tap column carry more
* on BL, VVSS or VSS (the comments). Against the former estimate, X has 36%
* more diffusion, Q and QB 30% less, and VVSS three times as much.

.subckt sedf10t BL WL WLA WLB VVSS VDD VSS

* power gates
* 0.84 wide: in series with the pull-up they set how fast the unwritten side
* restores after a write, and their Vds is near zero in hold, so width costs
* no leakage. Junctions as extracted.
XM1  PQ  WLA VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.12075 as=0.1176  pd=1.165 ps=1.12
XM4  PQB WLB VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.12075 as=0.1176  pd=1.165 ps=1.12

* pull-ups
* 0.42, the 150 nm pull-up scaled by 2.8. L 0.25 because this PMOS leaks about
* 50 times more at L 0.15 (1.4 nA a cell at ff, 1.65 V, 70 C). Junctions as
* extracted.
XM2  Q   QB  PQ   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1197  as=0.12075 pd=1.41  ps=1.165
XM5  QB  Q   PQB  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1197  as=0.12075 pd=1.41  ps=1.165

* pull-downs
* 0.84, the 300 nm pull-down scaled. L 1.0 puts about 7 fF of gate on each
* stored node, so a floating stored 1 keeps C_Q/C_X near 13 when a column
* half-select joins it to X; it also balances the inverter trip against the
* weak pull-up. Junctions as extracted; VSS is 0.2394 and 2.25 in the first
* and last columns and beside a tap column.
XM3  Q   QB  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1.0  ad=0.126   as=0.1176  pd=1.165 ps=1.12
XM6  QB  Q   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1.0  ad=0.126   as=0.1176  pd=1.165 ps=1.12

* write access
* 0.56, the 200 nm access scaled; minimum L for write speed at ss. Junctions
* as extracted.
XM8  Q   WLA X    VSS sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.126   as=0.0784  pd=1.165 ps=0.84
XM7  QB  WLB X    VSS sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.126   as=0.0784  pd=1.165 ps=0.84

* read buffer
* 0.56, the 200 nm read buffer scaled. X is one small shared diffusion.
* Junctions as extracted; BL is 0.1596 and 1.69 in the first and last rows,
* VVSS 0.287 and 2.61 in the first and last columns.
XM9  BL  WL  X    VSS sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.0784  as=0.0826  pd=0.84  ps=0.855
XM10 X   QB  VVSS VSS sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.0826  as=0.25075 pd=0.855 ps=2.07

.ends sedf10t
