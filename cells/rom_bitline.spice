.subckt rom_bitline BL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 PRE_N VDD VSS

* PROGRAMMED ROWS
* Rows 0 to 7 read 1 0 0 1 0 1 1 0. A 0 is a cell transistor, and a 1 has no
* diffusion under its wordline, so each cell below owns the whole shared drain.
XROW1 BL WL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1176 as=0.0588 pd=1.4 ps=0.7 ; L 1.0 keeps the bitline slope under 1 mV/ps
XROW2 BL WL2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1176 as=0.0588 pd=1.4 ps=0.7
XROW4 BL WL4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1176 as=0.0588 pd=1.4 ps=0.7
XROW7 BL WL7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1176 as=0.0588 pd=1.4 ps=0.7

* ROWS 8 TO 255
* One device stands for 248 off cells: 248 gate widths, 124 shared drains of 0.42 x 0.28 um
XOFF BL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=104.16 l=1 ad=14.5824 as=14.5824 pd=173.6 ps=173.6

* WIRE
CWIRE BL VSS {32f*sw_fox_cap} ; estimate, 328 um of metal 1 with contacts
CLEFT BL BL_LEFT {15.2f*sw_fox_cap} ; estimate, neighbour at 0.70 um
CRIGHT BL BL_RIGHT {15.2f*sw_fox_cap} ; estimate, neighbour at 0.70 um

* NEIGHBOURS
* Idle bitlines with 256 off cells each. Their far-side coupling is lumped to ground.
XPRELEFT BL_LEFT PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the bitline precharge
XOFFLEFT BL_LEFT VSS VSS VSS sky130_fd_pr__nfet_01v8 w=107.52 l=1 ad=15.0528 as=15.0528 pd=179.2 ps=179.2
CWIRELEFT BL_LEFT VSS {47.2f*sw_fox_cap} ; estimate, wire and far neighbour
XPRERIGHT BL_RIGHT PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFFRIGHT BL_RIGHT VSS VSS VSS sky130_fd_pr__nfet_01v8 w=107.52 l=1 ad=15.0528 as=15.0528 pd=179.2 ps=179.2
CWIRERIGHT BL_RIGHT VSS {47.2f*sw_fox_cap} ; estimate, wire and far neighbour
.ends
