* ----------------------------------------------------------------------------
* ottram.spice  256-bit SEDF10T macro top
* ----------------------------------------------------------------------------
* VDDA and VSSA feed the array alone, so its hold current can be taken apart;
* on the chip they are tied to VDD and VSS. The array is simulated as its
* extraction; wires.spice adds the estimated runs to the undrawn periphery.

.subckt ottram CLK RST_N ADDR0 ADDR1 ADDR2 ADDR3 WSEL0 WSEL1 WE DIN0 DIN1 DIN2 DIN3
+ DOUT0 DOUT1 DOUT2 DOUT3 VDD VSS VDDA VSSA

* sequencer
xseq CLK RST_N ADDR0 ADDR1 ADDR2 ADDR3 WSEL0 WSEL1 WE DIN0 DIN1 DIN2 DIN3
+ A0 A1 A2 A3 SEL0 SEL1 SEL2 SEL3 D0 D1 D2 D3 WLEN VLOW WENA WENB
+ WPD0 WPD1 WPD2 WPD3 PRE_B0 PRE_B1 PRE_B2 PRE_B3 SAE VDD VSS ottram_seq

* row decoder
xrowdec A0 A1 A2 A3 WLEN VLOW
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VVSS0 VVSS1 VVSS2 VVSS3 VVSS4 VVSS5 VVSS6 VVSS7 VVSS8 VVSS9 VVSS10 VVSS11 VVSS12 VVSS13 VVSS14 VVSS15 VDD VSS rowdec

* column driver
xcoldrv SEL0 SEL1 SEL2 SEL3 D0 D1 D2 D3 WENA WENB
+ WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15 VDD VSS coldrv

* array and the periphery runs of its lines
xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VVSS0 VVSS1 VVSS2 VVSS3 VVSS4 VVSS5 VVSS6 VVSS7 VVSS8 VVSS9 VVSS10 VVSS11 VVSS12 VVSS13 VVSS14 VVSS15
+ WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15 VDDA VSSA array16x16
xwires BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VVSS0 VVSS1 VVSS2 VVSS3 VVSS4 VVSS5 VVSS6 VVSS7 VVSS8 VVSS9 VVSS10 VVSS11 VVSS12 VVSS13 VVSS14 VVSS15
+ WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15 VSS wires

* precharge and pull-down, word c%4 of column c
xcolio0  BL0  PRE_B0 WPD0 VDD VSS colio
xcolio1  BL1  PRE_B1 WPD1 VDD VSS colio
xcolio2  BL2  PRE_B2 WPD2 VDD VSS colio
xcolio3  BL3  PRE_B3 WPD3 VDD VSS colio
xcolio4  BL4  PRE_B0 WPD0 VDD VSS colio
xcolio5  BL5  PRE_B1 WPD1 VDD VSS colio
xcolio6  BL6  PRE_B2 WPD2 VDD VSS colio
xcolio7  BL7  PRE_B3 WPD3 VDD VSS colio
xcolio8  BL8  PRE_B0 WPD0 VDD VSS colio
xcolio9  BL9  PRE_B1 WPD1 VDD VSS colio
xcolio10 BL10 PRE_B2 WPD2 VDD VSS colio
xcolio11 BL11 PRE_B3 WPD3 VDD VSS colio
xcolio12 BL12 PRE_B0 WPD0 VDD VSS colio
xcolio13 BL13 PRE_B1 WPD1 VDD VSS colio
xcolio14 BL14 PRE_B2 WPD2 VDD VSS colio
xcolio15 BL15 PRE_B3 WPD3 VDD VSS colio

* sense, bit b on columns 4b to 4b+3
xsense0 BL0 BL1 BL2 BL3 SEL0 SEL1 SEL2 SEL3 SAE DOUT0 VDD VSS sense
xsense1 BL4 BL5 BL6 BL7 SEL0 SEL1 SEL2 SEL3 SAE DOUT1 VDD VSS sense
xsense2 BL8 BL9 BL10 BL11 SEL0 SEL1 SEL2 SEL3 SAE DOUT2 VDD VSS sense
xsense3 BL12 BL13 BL14 BL15 SEL0 SEL1 SEL2 SEL3 SAE DOUT3 VDD VSS sense

.ends ottram
