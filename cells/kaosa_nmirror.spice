.subckt kaosa_nmirror ISUM OUT VSS

* SELECT MIRROR
* W/L of 40, sized at fast_hot so that ISUM stays near 1.0 V at 180 uA and M4 saturated
XMD ISUM ISUM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=6.0 as=6.0 pd=41.2 ps=41.2
XMO OUT ISUM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=6.0 as=6.0 pd=41.2 ps=41.2

.ends kaosa_nmirror
