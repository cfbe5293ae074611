* ----------------------------------------------------------------------------
* colio.spice  bitline precharge and pull-down
* ----------------------------------------------------------------------------

.subckt colio BL PRE_B WPD VDD VSS

* precharge
* Only a read of this column's word precharges it, from low, within one tap
* of the access. 1.0 takes BL to 90% well inside the 1.6 ns tap at ss. L
* 0.18 because the device is off with VDD across it between accesses,
* where 0.15 would leak about 10 nA at ff and 70 C.
XM1 BL PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.0  l=0.18 ad=0.29  as=0.29  pd=2.58 ps=2.58

* pull-down
* Holds BL low between accesses and through every write. 0.64 takes BL
* below 10% in 0.77 ns at ss after a read, and holds it under 6% of VDD
* while the written cell discharges into X.
XM2 BL WPD   VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86

.ends colio
