.subckt kaosa_phase CLKS RUN0 RUN1 RUN2 RUN3 SEL0 SEL1 SEL2 SEL3 CALM0 CALM1 CALM2 CALM3
+ PHI1T0 PHI1T1 PHI1T2 PHI1T3 PHI1C0 PHI1C1 PHI1C2 PHI1C3 LIFT0 LIFT1 LIFT2 LIFT3
+ PHI2P0 PHI2P1 PHI2P2 PHI2P3 RUNB0 RUNB1 RUNB2 RUNB3 TOSUM0 TOSUM1 TOSUM2 TOSUM3
+ TODUMP0 TODUMP1 TODUMP2 TODUMP3 SAMPLE VDD VDDH VSS

* CLOCK INPUT
XCLKB CLKS CLKB VDD VSS kaosa_inv18 wn=0.84 wp=1.68
XCLK CLKB CLK VDD VSS kaosa_inv18 wn=0.84 wp=1.68

* NON-OVERLAPPING PHASES AT 1.8 V
* Each feedback chain is four long-channel inverters, about 100 ps each at typical,
* and sets the dead time that the level shifters and 5 V gates then widen.
XNOR1 CLKB DELAY2 PHI1L VDD VSS kaosa_nor18
XNOR2 CLK DELAY1 PHI2L VDD VSS kaosa_nor18
XD10 PHI1L D11 VDD VSS kaosa_slow18
XD11 D11 D12 VDD VSS kaosa_slow18
XD12 D12 D13 VDD VSS kaosa_slow18
XD13 D13 DELAY1 VDD VSS kaosa_slow18
XD20 PHI2L D21 VDD VSS kaosa_slow18
XD21 D21 D22 VDD VSS kaosa_slow18
XD22 D22 D23 VDD VSS kaosa_slow18
XD23 D23 DELAY2 VDD VSS kaosa_slow18

* SAMPLING EDGE AT 1.8 V
* rises as phase 1 falls, a fixed few hundred ps ahead of M1 opening
XSMP PHI1L SAMPLE VDD VSS kaosa_inv18 wn=0.42 wp=0.84

* PHASES TO VDDH
XLS1 PHI1L PHI1U PHI1UB VDD VDDH VSS kaosa_lshift wn=4 wp=0.84
XLS2 PHI2L PHI2U PHI2UB VDD VDDH VSS kaosa_lshift wn=4 wp=0.84
* buffers for the sixteen gate inputs and twelve latches of the four probes
XB1A PHI1U PHI1X VDDH VSS kaosa_inv5 wn=1 wp=2
XB1B PHI1X PHI1H VDDH VSS kaosa_inv5 wn=3 wp=6
XB1C PHI1H PHI1HB VDDH VSS kaosa_inv5 wn=2 wp=4
XB2A PHI2U PHI2X VDDH VSS kaosa_inv5 wn=1 wp=2
XB2B PHI2X PHI2H VDDH VSS kaosa_inv5 wn=2 wp=4
* estimated wire load of the phase lines along the four probes
CW1 PHI1H VSS 8f
CW2 PHI1HB VSS 8f
CW3 PHI2H VSS 8f

* PER-PROBE GATES
XG0 RUN0 SEL0 CALM0 PHI1H PHI1HB PHI2H PHI1T0 PHI1C0 LIFT0 PHI2P0
+ RUNB0 TOSUM0 TODUMP0 VDD VDDH VSS kaosa_gate
XG1 RUN1 SEL1 CALM1 PHI1H PHI1HB PHI2H PHI1T1 PHI1C1 LIFT1 PHI2P1
+ RUNB1 TOSUM1 TODUMP1 VDD VDDH VSS kaosa_gate
XG2 RUN2 SEL2 CALM2 PHI1H PHI1HB PHI2H PHI1T2 PHI1C2 LIFT2 PHI2P2
+ RUNB2 TOSUM2 TODUMP2 VDD VDDH VSS kaosa_gate
XG3 RUN3 SEL3 CALM3 PHI1H PHI1HB PHI2H PHI1T3 PHI1C3 LIFT3 PHI2P3
+ RUNB3 TOSUM3 TODUMP3 VDD VDDH VSS kaosa_gate

.ends kaosa_phase

.subckt kaosa_gate RUN SEL CALM PHI1H PHI1HB PHI2H PHI1T PHI1C LIFT PHI2 RUNB TOSUM TODUMP
+ VDD VDDH VSS

* CONTROL TO VDDH
* Static shifters, settled long before the latches close. At W 1 the input NMOS never
* overcame the PMOS at slow_cold with 1.62 V against 5.5 V, so a rising control was lost.
XLSR RUN RUNU RUNUB VDD VDDH VSS kaosa_lshift wn=4 wp=0.42
XLSS SEL SELU SELUB VDD VDDH VSS kaosa_lshift wn=4 wp=0.42
XLSC CALM CALMU CALMUB VDD VDDH VSS kaosa_lshift wn=4 wp=0.42

* LATCHES OPEN WHILE PHI1 IS LOW
* Dynamic storage is enough because phase 1 lasts under 5 ns, and the control register
* changes only while phase 1 is low, so no control edge can meet a track phase.
XTR RUNUB RUNS PHI1HB PHI1H VDDH VSS kaosa_tg5
XTS SELU SELS PHI1HB PHI1H VDDH VSS kaosa_tg5
XTC CALMUB CALMS PHI1HB PHI1H VDDH VSS kaosa_tg5
XIR RUNS RUNL VDDH VSS kaosa_inv5 wn=0.42 wp=0.84
XIS SELS SELB VDDH VSS kaosa_inv5 wn=0.42 wp=0.84
XIC CALMS CALML VDDH VSS kaosa_inv5 wn=0.42 wp=0.84
XICB CALML CALMLB VDDH VSS kaosa_inv5 wn=0.42 wp=0.84

* RAIL AND DRAIN STEERING
XRB RUNL RUNB VDDH VSS kaosa_inv5 wn=0.42 wp=0.84
XIST SELB SELT VDDH VSS kaosa_inv5 wn=0.42 wp=0.84
* Make-before-break: each steering gate rises fast and falls slowly, so the drain of M4
* never floats. A floating drain would charge towards the rail in a few hundred ps and
* then dump that charge into ISUM.
XDS SELB TOSUM VDDH VSS kaosa_mbb5
XDD SELT TODUMP VDDH VSS kaosa_mbb5
* estimated wire to the steering switches
CWS TOSUM VSS 0.5f
CWD TODUMP VSS 0.5f

* GATE DRIVE
XNT PHI1H RUNL CALMLB TRACKB VDDH VSS kaosa_nand35
XNC PHI1H RUNL CALML CALB VDDH VSS kaosa_nand35
XNX PHI2H RUNL XFERB VDDH VSS kaosa_nand25
* local driver, so the gate of M1 falls in 20 ps at slow_cold and the sampling
* instant moves little with the input level
XDT TRACKB PHI1T VDDH VSS kaosa_inv5 wn=1.5 wp=1.5
XDC CALB PHI1C VDDH VSS kaosa_inv5 wn=1.5 wp=1.5
XDX XFERB PHI2 VDDH VSS kaosa_inv5 wn=0.84 wp=1.5
* estimated wire to the switch gates
CWT PHI1T VSS 0.5f
CWC PHI1C VSS 0.5f
CWX PHI2 VSS 0.5f

* BOTTOM PLATE OF C1
* LIFT is held at VSS while M1 or M3 tracks and at VLIFT otherwise. It rises a gate
* after M1's gate falls, so the lift lands on the held charge. It falls with M1's gate
* rising, while the probed node already drives HOLD1. Pulling it down two gates earlier
* gave the same HOLD1 at closing as without the lift, but 0.12 fF more on SE.
* The lift is timed from PHI1H in both modes. Taken from TRACKB and CALB, which sat on
* different inputs of one NAND, it rose at different times in tracking and calibration, and
* the held levels then differed by up to 2.6 mV over the span.
XNL PHI1H RUNL LIFTB VDDH VSS kaosa_nand25
XIT LIFTB TRACKING VDDH VSS kaosa_inv5 wn=0.84 wp=0.84
XIL TRACKING LIFTUP VDDH VSS kaosa_inv5 wn=0.42 wp=0.84
* smallest switches, for the least charge injected into LIFT and VLIFT
XMLU VLIFT LIFTUP LIFT VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04
XMLD LIFT TRACKING VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04
* VLIFT = 0.111 VDDH, about 103 kohm over 12.9 kohm. The pedestal grows with the gate
* swing, so the lift follows VDDH and not VDD. This is the 0.309 VDD of the first divider
* wherever VDD and VDDH move together.
XRLT VDDH VLIFT VSS sky130_fd_pr__res_high_po_0p35 l=102.5
XRLB VLIFT VSS VSS sky130_fd_pr__res_high_po_0p35 l=12
* about 33 fF against 11.5 kohm, so VLIFT has settled again long before M2 opens
XCL VLIFT VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.ends kaosa_gate

* LEAF GATES

.subckt kaosa_inv18 A Y VDD VSS wn=0.42 wp=0.84
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends kaosa_inv18

* long channel for a delay of about 100 ps at typical
.subckt kaosa_slow18 A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends kaosa_slow18

.subckt kaosa_nor18 A B Y VDD VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPA MID A VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMPB Y B MID VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
.ends kaosa_nor18

* Cross-coupled shifter. The input pair must win against the cross-coupled PMOS at
* 1.62 V against 5.5 V at slow_cold, so the PMOS are weak.
.subckt kaosa_lshift IN OUT OUTB VDD VDDH VSS wn=1 wp=0.42
XINV IN INB VDD VSS kaosa_inv18 wn=0.42 wp=0.84
XMN1 OUTB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.6} as={wn*0.6} pd={2*wn+1.2} ps={2*wn+1.2}
XMN2 OUT INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.6} as={wn*0.6} pd={2*wn+1.2} ps={2*wn+1.2}
XMP1 OUTB OUT VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.6} as={wp*0.6} pd={2*wp+1.2} ps={2*wp+1.2}
XMP2 OUT OUTB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.6} as={wp*0.6} pd={2*wp+1.2} ps={2*wp+1.2}
.ends kaosa_lshift

.subckt kaosa_inv5 A Y VDDH VSS wn=0.42 wp=0.84
XMN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.6} as={wn*0.6} pd={2*wn+1.2} ps={2*wn+1.2}
XMP Y A VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.6} as={wp*0.6} pd={2*wp+1.2} ps={2*wp+1.2}
.ends kaosa_inv5

* strong pull-up, long weak pull-down
.subckt kaosa_mbb5 A Y VDDH VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.25 as=0.25 pd=2.04 ps=2.04
XMP Y A VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
.ends kaosa_mbb5

* passes while EN is high and ENB low
.subckt kaosa_tg5 A Y EN ENB VDDH VSS
XMN A EN Y VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04
XMP A ENB Y VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04
.ends kaosa_tg5

.subckt kaosa_nand35 A B C Y VDDH VSS
XMNA Y A M1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=0.5 ad=0.76 as=0.32 pd=3.72 ps=1.76
XMNB M1 B M2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=0.5 ad=0.32 as=0.32 pd=1.76 ps=1.76
XMNC M2 C VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=0.5 ad=0.32 as=0.76 pd=1.76 ps=3.72
XMPA Y A VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.9 as=0.9 pd=4.2 ps=4.2
XMPB Y B VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.5 as=0.5 pd=2.88 ps=2.88
XMPC Y C VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.5 as=0.5 pd=2.88 ps=2.88
.ends kaosa_nand35

.subckt kaosa_nand25 A B Y VDDH VSS
XMNA Y A M1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.5 as=0.21 pd=2.88 ps=1.34
XMNB M1 B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.21 as=0.5 pd=1.34 ps=2.88
XMPA Y A VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.5 as=0.5 pd=2.88 ps=2.88
XMPB Y B VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.5 as=0.5 pd=2.88 ps=2.88
.ends kaosa_nand25
