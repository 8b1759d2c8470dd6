.subckt kaosa_beat HOLD BEAT VDD VSS

* BEAT COMPARATOR
* Thick-oxide inverters on the clock probe's hold node, which calibration takes to 2.1 V.
* The first is minimum size, because its gate adds to C2 and raises r.
XMN1 MID HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04
XMP1 MID HOLD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04
XMN2 BEAT MID VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.5 as=0.5 pd=2.88 ps=2.88
XMP2 BEAT MID VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.52 l=0.5 ad=1.51 as=1.51 pd=6.12 ps=6.12

.ends kaosa_beat
