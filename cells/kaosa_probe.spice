.subckt kaosa_probe IN VCAL ISUM HOLD2 PHI1T PHI1C LIFT PHI2 RUNB TOSUM TODUMP VDDH VSS
+ side=7

* TRACK, CALIBRATION AND TRANSFER SWITCHES
* M1, M3 and M2 share one diffusion on HOLD1, so each carries a third of it.
* With a 5 V gate an NMOS alone passes 0 to 2.1 V, and a PMOS half would add load.
XM1 IN PHI1T HOLD1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.08 pd=2.04 ps=0.39
* replica of M1 on C1, so calibration sees M1's pedestal
XM3 VCALP PHI1C HOLD1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.08 pd=2.04 ps=0.39
XM2 HOLD2 PHI2 HOLD1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.08 pd=2.04 ps=0.39

* CALIBRATION SOURCE
* M3 sees VCAL through 2 kohm on a MIM of the given side, 100 fF at 7 um, as M1 sees a
* bitline. The channel charge of a switch that opens splits by the impedance on either
* side, so a stiff VCAL left the calibrated pedestal 9 mV (typical) to 12 mV (fast_hot)
* from the tracked one at 0 V.
XRC VCAL VCALP VSS sky130_fd_pr__res_high_po_0p35 l=1
XCC VCALP VSS sky130_fd_pr__cap_mim_m3_1 w={side} l={side}

* HOLD CAPACITORS
* smallest MIM that capm.1 allows, for the least load on the probed node
* Its bottom plate is LIFT, which rises about 0.11 VDDH once M1 or M3 has opened and so
* lifts HOLD1 over the pedestal, so no hold node goes below ground at 0 V input.
XC1 HOLD1 LIFT sky130_fd_pr__cap_mim_m3_1 w=1 l=1
* with the bootstrapped gate of M4 this sets r near 0.58
XC2 HOLD2 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* V-TO-I CONVERTER
* body at VDDH raises Vt at full-scale current and keeps M4 saturated at 0 V input.
* W 2 rather than 4 halves its gate on C2, which brings r from 0.63 to 0.58.
XM4 DRAIN HOLD2 SOURCE VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=0.5 pd=5.2 ps=2.5
* 21 kohm, for a transfer that a cubic fits and a bootstrapped gate
XRDEG RAIL SOURCE VSS sky130_fd_pr__res_high_po_0p35 l=20
* Disable at the rail, so it adds no drop at the drain of M4. It follows RUN, so a
* running probe keeps its converter biased while another probe is selected.
XM5 RAIL RUNB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.0 as=2.4 pd=4.5 ps=9.2

* DRAIN STEERING
* A running probe that is not selected sends its current to its own replica of the
* select mirror's diode, which holds the drain at the level ISUM would give it, so
* selection moves neither the drain nor HOLD2 and no charge reaches ISUM.
* W 4 drops about 40 mV at full scale at slow_cold, with the gate at VDDH
XMS DRAIN TOSUM ISUM VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=2.4 pd=4.6 ps=9.2
XMD DRAIN TODUMP DUMP VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=2.4 pd=4.6 ps=9.2
* same device as the select mirror's diode
XMR DUMP DUMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=6.0 as=6.0 pd=41.2 ps=41.2
* estimated wire between the switches and the diode
CWD DUMP VSS 2f

.ends kaosa_probe
