.subckt kaosa_beat HOLD BEAT VDD VSS

* BEAT COMPARATOR
* Thick-oxide devices, because calibration takes the clock probe's hold node to 2.1 V.
* The input inverter is cascoded, so the gain of its drains does not multiply their
* overlap onto C2. A plain inverter gave r of 0.69 near its threshold.
XMN1 NLOW HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.25 pd=0.99 ps=2.04
XMN2 MID VDD NLOW VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.12 pd=2.04 ps=0.99
XMP2 MID VSS PHIGH VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.12 pd=2.04 ps=0.99
XMP1 PHIGH HOLD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.25 pd=0.99 ps=2.04
XMN3 BEAT MID VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.5 as=0.5 pd=2.88 ps=2.88
XMP3 BEAT MID VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.52 l=0.5 ad=1.51 as=1.51 pd=6.12 ps=6.12

.ends kaosa_beat
