* ----------------------------------------------------------------------------
* coldrv.spice  data-aware WLA and WLB column drivers
* ----------------------------------------------------------------------------
* Junction areas as in the bitcell: 0.29 um contacted ends (area W*0.29,
* perimeter 2*W+0.58), 0.21 um shared between stacked devices (area W*0.105,
* perimeter W+0.21 each side).
* Every PMOS that can be off in hold with VDD across it has L = 0.18 where
* speed matters and 0.25 elsewhere. At ff and 70 C pfet_01v8 leaks about
* 10 nA/um at L = 0.15, 0.06 nA/um at 0.18 and under 0.001 nA/um at 0.25.

* ============================================================================
* one column line
* ============================================================================

.subckt coldrv_line ENABLE SELECT DATA LINE VDD VSS

* decode
* ENABLE arrives last, so it sits next to the output. 1.26 in series pull
* LINE_B down in 0.13 ns at ss.
XM1   LINE_B  ENABLE  N1      VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.132 pd=3.1   ps=1.47
XM2   N1      SELECT  N2      VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.132 as=0.132 pd=1.47  ps=1.47
XM3   N2      DATA    VSS     VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.132 as=0.365 pd=1.47  ps=3.1
* 1.26 for a fast fall of the line, 0.84 for SEL and D, which settle early
XM4   LINE_B  ENABLE  VDD     VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1
XM5   LINE_B  SELECT  VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM6   LINE_B  DATA    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26

* line driver
* The pull-up is weak on purpose. A half-selected cell of another row on
* this column floats a stored 1 on its power-gated side while M8 (M7) joins
* it to X. On a slow edge M1 (M4) still conducts as M8 (M7) turns on, so the
* supply rather than the floating node starts to charge X. 2/0.25 gives a
* 10 to 90% rise of 0.65 ns at tt and 1.15 ns at ss into 16 cells and 15 fF
* of wire, under the 1.5 ns that keeps the write within 4 ns at ss. L = 0.25
* also makes the idle driver leak nothing. A 3/0.18 pull-up was tried: it
* widened the nominal write margins by 0.1 to 0.6 ns but raised the worst
* half-select drop from 5.0 to 6.3% of VDD at ss and from 6.4 to 6.8% at
* fs (design notes 1.4).
* 2.52 NMOS drops the line 0.3 ns after WENA at tt, a phase ahead of WL.
XM7   LINE    LINE_B  VSS     VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62  ps=5.62
XM8   LINE    LINE_B  VDD     VDD sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58  as=0.58  pd=4.58  ps=4.58

.ends coldrv_line

* ============================================================================
* column driver
* ============================================================================

.subckt coldrv SEL0 SEL1 SEL2 SEL3 D0 D1 D2 D3 WENA WENB
+ WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ VDD VSS

* word select buffers
* SEL_T feeds eight line decode gates. SEL settles while WENA and WENB are
* low.
XM1   SEL0_B  SEL0    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XM2   SEL0_B  SEL0    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM3   SEL0_T  SEL0_B  VSS     VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM4   SEL0_T  SEL0_B  VDD     VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94  ps=3.94
XM5   SEL1_B  SEL1    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XM6   SEL1_B  SEL1    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM7   SEL1_T  SEL1_B  VSS     VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM8   SEL1_T  SEL1_B  VDD     VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94  ps=3.94
XM9   SEL2_B  SEL2    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XM10  SEL2_B  SEL2    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM11  SEL2_T  SEL2_B  VSS     VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM12  SEL2_T  SEL2_B  VDD     VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94  ps=3.94
XM13  SEL3_B  SEL3    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XM14  SEL3_B  SEL3    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM15  SEL3_T  SEL3_B  VSS     VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM16  SEL3_T  SEL3_B  VDD     VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94  ps=3.94

* data buffers
* D_B feeds four WLA decode gates, D_T four WLB decode gates.
XM17  D0_B    D0      VSS     VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM18  D0_B    D0      VDD     VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94  ps=3.94
XM19  D0_T    D0_B    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM20  D0_T    D0_B    VDD     VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94  ps=3.94
XM21  D1_B    D1      VSS     VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM22  D1_B    D1      VDD     VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94  ps=3.94
XM23  D1_T    D1_B    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM24  D1_T    D1_B    VDD     VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94  ps=3.94
XM25  D2_B    D2      VSS     VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM26  D2_B    D2      VDD     VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94  ps=3.94
XM27  D2_T    D2_B    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM28  D2_T    D2_B    VDD     VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94  ps=3.94
XM29  D3_B    D3      VSS     VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM30  D3_B    D3      VDD     VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94  ps=3.94
XM31  D3_T    D3_B    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM32  D3_T    D3_B    VDD     VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94  ps=3.94

* write enable buffers
* WENA_T and WENB_T feed 16 line decode gates each (about 60 fF): 8/0.18
* swings them in 0.2 ns at ss.
XM33  WENA_B  WENA    VSS     VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94
XM34  WENA_B  WENA    VDD     VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3   ps=7.3
XM35  WENA_T  WENA_B  VSS     VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62  ps=5.62
XM36  WENA_T  WENA_B  VDD     VDD sky130_fd_pr__pfet_01v8 w=8    l=0.18 ad=2.32  as=2.32  pd=16.58 ps=16.58
XM37  WENB_B  WENB    VSS     VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94
XM38  WENB_B  WENB    VDD     VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3   ps=7.3
XM39  WENB_T  WENB_B  VSS     VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62  ps=5.62
XM40  WENB_T  WENB_B  VDD     VDD sky130_fd_pr__pfet_01v8 w=8    l=0.18 ad=2.32  as=2.32  pd=16.58 ps=16.58

* WLA lines, written 0s
XLINEA0  WENA_T SEL0_T D0_B WLA0   VDD VSS coldrv_line
XLINEA1  WENA_T SEL1_T D0_B WLA1   VDD VSS coldrv_line
XLINEA2  WENA_T SEL2_T D0_B WLA2   VDD VSS coldrv_line
XLINEA3  WENA_T SEL3_T D0_B WLA3   VDD VSS coldrv_line
XLINEA4  WENA_T SEL0_T D1_B WLA4   VDD VSS coldrv_line
XLINEA5  WENA_T SEL1_T D1_B WLA5   VDD VSS coldrv_line
XLINEA6  WENA_T SEL2_T D1_B WLA6   VDD VSS coldrv_line
XLINEA7  WENA_T SEL3_T D1_B WLA7   VDD VSS coldrv_line
XLINEA8  WENA_T SEL0_T D2_B WLA8   VDD VSS coldrv_line
XLINEA9  WENA_T SEL1_T D2_B WLA9   VDD VSS coldrv_line
XLINEA10 WENA_T SEL2_T D2_B WLA10  VDD VSS coldrv_line
XLINEA11 WENA_T SEL3_T D2_B WLA11  VDD VSS coldrv_line
XLINEA12 WENA_T SEL0_T D3_B WLA12  VDD VSS coldrv_line
XLINEA13 WENA_T SEL1_T D3_B WLA13  VDD VSS coldrv_line
XLINEA14 WENA_T SEL2_T D3_B WLA14  VDD VSS coldrv_line
XLINEA15 WENA_T SEL3_T D3_B WLA15  VDD VSS coldrv_line

* WLB lines, written 1s
XLINEB0  WENB_T SEL0_T D0_T WLB0   VDD VSS coldrv_line
XLINEB1  WENB_T SEL1_T D0_T WLB1   VDD VSS coldrv_line
XLINEB2  WENB_T SEL2_T D0_T WLB2   VDD VSS coldrv_line
XLINEB3  WENB_T SEL3_T D0_T WLB3   VDD VSS coldrv_line
XLINEB4  WENB_T SEL0_T D1_T WLB4   VDD VSS coldrv_line
XLINEB5  WENB_T SEL1_T D1_T WLB5   VDD VSS coldrv_line
XLINEB6  WENB_T SEL2_T D1_T WLB6   VDD VSS coldrv_line
XLINEB7  WENB_T SEL3_T D1_T WLB7   VDD VSS coldrv_line
XLINEB8  WENB_T SEL0_T D2_T WLB8   VDD VSS coldrv_line
XLINEB9  WENB_T SEL1_T D2_T WLB9   VDD VSS coldrv_line
XLINEB10 WENB_T SEL2_T D2_T WLB10  VDD VSS coldrv_line
XLINEB11 WENB_T SEL3_T D2_T WLB11  VDD VSS coldrv_line
XLINEB12 WENB_T SEL0_T D3_T WLB12  VDD VSS coldrv_line
XLINEB13 WENB_T SEL1_T D3_T WLB13  VDD VSS coldrv_line
XLINEB14 WENB_T SEL2_T D3_T WLB14  VDD VSS coldrv_line
XLINEB15 WENB_T SEL3_T D3_T WLB15  VDD VSS coldrv_line

.ends coldrv
