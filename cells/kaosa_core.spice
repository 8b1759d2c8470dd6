.include kaosa_probe.spice
.include kaosa_phase.spice
.include kaosa_nmirror.spice
.include kaosa_pmirror.spice
.include kaosa_beat.spice

.subckt kaosa_core PROBE0 PROBE1 PROBE2 PROBE3 CLKS RUN0 RUN1 RUN2 RUN3 SEL0 SEL1 SEL2 SEL3
+ CALM0 CALM1 CALM2 CALM3 VCAL IOUT BEAT VDD VDDH VSS

XPHASE CLKS RUN0 RUN1 RUN2 RUN3 SEL0 SEL1 SEL2 SEL3 CALM0 CALM1 CALM2 CALM3
+ PHI1T0 PHI1T1 PHI1T2 PHI1T3 PHI1C0 PHI1C1 PHI1C2 PHI1C3 LIFT0 LIFT1 LIFT2 LIFT3
+ PHI2P0 PHI2P1 PHI2P2 PHI2P3 RUNB0 RUNB1 RUNB2 RUNB3 TOSUM0 TOSUM1 TOSUM2 TOSUM3
+ TODUMP0 TODUMP1 TODUMP2 TODUMP3 SAMPLE VDD VDDH VSS kaosa_phase

* PROBES
* bitline, reference bitline, sense enable, ROM clock
XP0 PROBE0 VCAL ISUM HOLD0 PHI1T0 PHI1C0 LIFT0 PHI2P0 RUNB0 TOSUM0 TODUMP0
+ VDDH VSS kaosa_probe
XP1 PROBE1 VCAL ISUM HOLD1 PHI1T1 PHI1C1 LIFT1 PHI2P1 RUNB1 TOSUM1 TODUMP1
+ VDDH VSS kaosa_probe
* SE and the ROM clock are small nodes driven by gates. A 45 fF calibration source
* (side 4.65 um) matches them at 0 V within 1.7 mV, where the bitline's 100 fF left
* them 5 to 9 mV low.
XP2 PROBE2 VCAL ISUM HOLD2 PHI1T2 PHI1C2 LIFT2 PHI2P2 RUNB2 TOSUM2 TODUMP2
+ VDDH VSS kaosa_probe side=4.65
XP3 PROBE3 VCAL ISUM HOLD3 PHI1T3 PHI1C3 LIFT3 PHI2P3 RUNB3 TOSUM3 TODUMP3
+ VDDH VSS kaosa_probe side=4.65
* estimated wire from each probe to its node, under 2 um
CWP0 PROBE0 VSS 0.15f
CWP1 PROBE1 VSS 0.15f
CWP2 PROBE2 VSS 0.15f
CWP3 PROBE3 VSS 0.15f

* MIRRORS AND BEAT
XNM ISUM MIRROR VSS kaosa_nmirror
XPM MIRROR IOUT VDDH kaosa_pmirror
* estimated wire of the shared current line
CWI ISUM VSS 10f
XBEAT PROBE3 SAMPLE BEAT VDD VSS kaosa_beat

.ends kaosa_core
