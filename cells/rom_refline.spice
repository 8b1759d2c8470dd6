.subckt rom_refline BLREF REFWL PRE_N VDD VSS

* REFERENCE CELL
* Two cells in series give half the cell current.
XREFTOP BLREF REFWL MID VSS sky130_fd_pr__nfet_01v8 w=0.52 l=1 ad=0.1456 as=0.0728 pd=1.6 ps=0.8 ; widened against the body effect on the upper cell
XREFBOTTOM MID REFWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.52 l=1 ad=0.0728 as=0.0728 pd=0.8 ps=0.8

* OFF ROWS
* Sized so that the drains, gate edges and overlaps add up to those of the bitline
XOFF BLREF VSS VSS VSS sky130_fd_pr__nfet_01v8 w=105.42 l=1 ad=14.9352 as=14.9352 pd=176.54 ps=176.54

* WIRE
CWIRE BLREF VSS {32f*sw_fox_cap} ; estimate, 328 um of metal 1 with contacts
CLEFT BLREF REF_LEFT {15.2f*sw_fox_cap} ; estimate, neighbour at 0.70 um
CRIGHT BLREF REF_RIGHT {15.2f*sw_fox_cap} ; estimate, neighbour at 0.70 um

* NEIGHBOURS
XPRELEFT REF_LEFT PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFFLEFT REF_LEFT VSS VSS VSS sky130_fd_pr__nfet_01v8 w=107.52 l=1 ad=15.0528 as=15.0528 pd=179.2 ps=179.2
CWIRELEFT REF_LEFT VSS {47.2f*sw_fox_cap} ; estimate, wire and far neighbour
XPRERIGHT REF_RIGHT PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFFRIGHT REF_RIGHT VSS VSS VSS sky130_fd_pr__nfet_01v8 w=107.52 l=1 ad=15.0528 as=15.0528 pd=179.2 ps=179.2
CWIRERIGHT REF_RIGHT VSS {47.2f*sw_fox_cap} ; estimate, wire and far neighbour
.ends
