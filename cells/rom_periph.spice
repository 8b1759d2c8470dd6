.subckt rom_periph CLK A0 A1 A2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 REFWL BL BLREF SE CLKI DOUT VDD VSS

* CLOCK BUFFER
XNCLKB CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; taper of two into CLKI
XPCLKB CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNCLKI CLKI CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; precharge gates and the probe
XPCLKI CLKI CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* ADDRESS COMPLEMENTS
XNA0 A0_B A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static path, minimum size
XPA0 A0_B A0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA1 A1_B A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA1 A1_B A1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA2 A2_B A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA2 A2_B A2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ROW DECODER
* The address is static while CLK is high, so the decoder is minimum size.
XND0A DEC0_B A2_B DEC0_X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND0B DEC0_X A1_B DEC0_Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND0C DEC0_Y A0_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD0A DEC0_B A2_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD0B DEC0_B A1_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD0C DEC0_B A0_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND1A DEC1_B A2_B DEC1_X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND1B DEC1_X A1_B DEC1_Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND1C DEC1_Y A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD1A DEC1_B A2_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD1B DEC1_B A1_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD1C DEC1_B A0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND2A DEC2_B A2_B DEC2_X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND2B DEC2_X A1 DEC2_Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND2C DEC2_Y A0_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD2A DEC2_B A2_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD2B DEC2_B A1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD2C DEC2_B A0_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND3A DEC3_B A2_B DEC3_X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND3B DEC3_X A1 DEC3_Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND3C DEC3_Y A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD3A DEC3_B A2_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD3B DEC3_B A1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD3C DEC3_B A0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND4A DEC4_B A2 DEC4_X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND4B DEC4_X A1_B DEC4_Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND4C DEC4_Y A0_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD4A DEC4_B A2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD4B DEC4_B A1_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD4C DEC4_B A0_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND5A DEC5_B A2 DEC5_X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND5B DEC5_X A1_B DEC5_Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND5C DEC5_Y A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD5A DEC5_B A2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD5B DEC5_B A1_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD5C DEC5_B A0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND6A DEC6_B A2 DEC6_X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND6B DEC6_X A1 DEC6_Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND6C DEC6_Y A0_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD6A DEC6_B A2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD6B DEC6_B A1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD6C DEC6_B A0_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND7A DEC7_B A2 DEC7_X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND7B DEC7_X A1 DEC7_Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND7C DEC7_Y A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD7A DEC7_B A2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD7B DEC7_B A1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD7C DEC7_B A0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WORDLINE DRIVERS
* Every wordline, the reference wordline and the replica wordline has the same NOR driver and load.
XPWWL0A WL0_X WLEN_B VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair drives 60 fF of row load
XPWWL0B WL0 DEC0_B WL0_X VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNWWL0A WL0 WLEN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; quick wordline fall after SE
XNWWL0B WL0 DEC0_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
CWIREWL0 WL0 VSS {60f*sw_fox_cap} ; estimate, 31 more columns at half density
XPWWL1A WL1_X WLEN_B VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPWWL1B WL1 DEC1_B WL1_X VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNWWL1A WL1 WLEN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNWWL1B WL1 DEC1_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
CWIREWL1 WL1 VSS {60f*sw_fox_cap} ; estimate, rest of the row
XPWWL2A WL2_X WLEN_B VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPWWL2B WL2 DEC2_B WL2_X VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNWWL2A WL2 WLEN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNWWL2B WL2 DEC2_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
CWIREWL2 WL2 VSS {60f*sw_fox_cap} ; estimate, rest of the row
XPWWL3A WL3_X WLEN_B VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPWWL3B WL3 DEC3_B WL3_X VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNWWL3A WL3 WLEN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNWWL3B WL3 DEC3_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
CWIREWL3 WL3 VSS {60f*sw_fox_cap} ; estimate, rest of the row
XPWWL4A WL4_X WLEN_B VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPWWL4B WL4 DEC4_B WL4_X VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNWWL4A WL4 WLEN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNWWL4B WL4 DEC4_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
CWIREWL4 WL4 VSS {60f*sw_fox_cap} ; estimate, rest of the row
XPWWL5A WL5_X WLEN_B VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPWWL5B WL5 DEC5_B WL5_X VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNWWL5A WL5 WLEN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNWWL5B WL5 DEC5_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
CWIREWL5 WL5 VSS {60f*sw_fox_cap} ; estimate, rest of the row
XPWWL6A WL6_X WLEN_B VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPWWL6B WL6 DEC6_B WL6_X VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNWWL6A WL6 WLEN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNWWL6B WL6 DEC6_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
CWIREWL6 WL6 VSS {60f*sw_fox_cap} ; estimate, rest of the row
XPWWL7A WL7_X WLEN_B VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPWWL7B WL7 DEC7_B WL7_X VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNWWL7A WL7 WLEN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNWWL7B WL7 DEC7_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
CWIREWL7 WL7 VSS {60f*sw_fox_cap} ; estimate, rest of the row
XPWREFWLA REFWL_X WLEN_B VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPWREFWLB REFWL VSS REFWL_X VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNWREFWLA REFWL WLEN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNWREFWLB REFWL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
CWIREREFWL REFWL VSS {60f*sw_fox_cap} ; estimate, loaded like a wordline
XPWRWLA RWL_X WLEN_B VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPWRWLB RWL VSS RWL_X VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNWRWLA RWL WLEN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNWRWLB RWL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
CWIRERWL RWL VSS {60f*sw_fox_cap} ; estimate, loaded like a wordline

* WORDLINE TIMING
* The wordlines rise after a delay from CLKI and fall as soon as SE_B falls.
* CLKI also enters the gate, so a late CLKD can never reopen the wordlines in precharge.
XNDLY1 CLKD1 CLKI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.26 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L 0.26 places SE near 1.5 ns at typical
XPDLY1 CLKD1 CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.26 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNDLY2 CLKD2 CLKD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.26 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDLY2 CLKD2 CLKD1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.26 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNDLY3 CLKD3 CLKD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.26 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDLY3 CLKD3 CLKD2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.26 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNDLY4 CLKD CLKD3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.26 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDLY4 CLKD CLKD3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.26 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNWLENA WLEN_B CLKI WLEN_X VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; three in series into ten driver gates
XNWLENB WLEN_X CLKD WLEN_Y VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNWLENC WLEN_Y SE_B VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPWLENA WLEN_B CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPWLENB WLEN_B CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPWLENC WLEN_B SE_B VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; closes the wordlines one gate after SE_B

* REPLICA COLUMN
* An array cell on a 26-row replica column reaches the SE trip point when the bitline
* has fallen about 220 mV, so the swing at SE follows the cell and its junctions at every corner.
XPRERBL RBL CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; restores the replica and drops SE soon after CLK falls
XRCELL RBL RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1176 as=0.0588 pd=1.4 ps=0.7 ; same cell as the array
XROFF RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=10.92 l=1 ad=1.5288 as=1.5288 pd=18.2 ps=18.2
CWIRERBL RBL VSS {6.34f*sw_fox_cap} ; estimate, 26 rows of metal 1

* SENSE ENABLE
XNSE1 SE_P RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica trip point
XPSE1 SE_P RBL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNSE2 SE_B SE_P VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPSE2 SE_B SE_P VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNSE3 SE SE_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; sense amplifier tail, reset devices and the probe
XPSE3 SE SE_B VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* PRECHARGE
XPREBL BL CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak enough to keep the bitline slope under 1 mV/ps
XPREREF BLREF CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEQ BL CLKI BLREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; equalise both lines before each read

* SENSE AMPLIFIER
* StrongARM latch. OUT1 falls when BL is above BLREF, which is a read of 1.
XSATAIL TAIL SE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak tail spreads the input kick over about 100 ps
XSAINBL X1 BL TAIL VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.2 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; small gate charge limits the kick on the bitline
XSAINREF X2 BLREF TAIL VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.2 ad=0.203 as=0.203 pd=1.98 ps=1.98
XSANL OUT1 OUT2 X1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; regeneration well inside the cycle
XSANR OUT2 OUT1 X2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSAPL OUT1 OUT2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSAPR OUT2 OUT1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSARSTL OUT1 SE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reset while SE is low
XSARSTR OUT2 SE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSARSTXL X1 SE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSARSTXR X2 SE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT LATCH
* NAND set-reset latch. Both SA outputs are high between reads, so it holds DOUT.
XNQA Q OUT1 Q_X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pull-down set by the SA outputs
XNQB Q_X Q_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPQA Q OUT1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQB Q Q_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQBA Q_B OUT2 Q_BX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNQBB Q_BX Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPQBA Q_B OUT2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQBB Q_B Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNDOUT DOUT Q_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; output load
XPDOUT DOUT Q_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends
