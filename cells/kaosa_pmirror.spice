.subckt kaosa_pmirror IN IOUT VDDH

* CASCODE OUTPUT MIRROR
* Unit of W 4 at L 0.5 and six units out, for a gain of 6 into 50 ohm.
* The short channel keeps the diode pole fast enough to settle in 4 ns at 40 uA.
XMD GATE GATE VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
XMC IN IN GATE VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
XMO1 MID GATE VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=14.4 as=14.4 pd=49.2 ps=49.2
XMO2 IOUT IN MID VDDH sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=14.4 as=14.4 pd=49.2 ps=49.2

.ends kaosa_pmirror
