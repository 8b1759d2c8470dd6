# KAOSA design notes

## Sampler core

The core (cells/kaosa_core.spice) contains four probes, the phase generator with the per-probe 5 V gates, the select mirror, the output mirror and the beat flip-flop. Every device is a kit device, with junction areas and perimeters given, and every wire is a plain capacitor marked as an estimate.

### Probe

| Device | Kit device | Size | Node |
|---|---|---|---|
| M1 track switch | nfet_g5v0d10v5 | W 0.42 L 0.5 | probed node to HOLD1 |
| M3 calibration switch | nfet_g5v0d10v5 | W 0.42 L 0.5 | VCALP to HOLD1 |
| RC calibration source | res_high_po_0p35 | L 1 um, 1.96 kohm | VCAL to VCALP |
| CC calibration source | cap_mim_m3_1 | 7 x 7 um, 102 fF (bitline probes), 4.65 x 4.65 um, about 45 fF (SE and clock probes) | VCALP |
| M2 transfer switch | nfet_g5v0d10v5 | W 0.42 L 0.5 | HOLD1 to HOLD2 |
| C1 | cap_mim_m3_1 | 1 x 1 um | HOLD1 to LIFT |
| C2 | cap_mim_m3_1 | 1 x 1 um | HOLD2 |
| M4 V-to-I | pfet_g5v0d10v5 | W 2 L 0.5, body at VDDH | gate HOLD2, drain to the steering switches |
| RDEG | res_high_po_0p35 | L 20 um, about 21 kohm | rail to M4 source |
| M5 disable | pfet_g5v0d10v5 | W 4 L 0.5, gate off RUN | VDDH to rail |
| MS steering to ISUM | nfet_g5v0d10v5 | W 4 L 0.5, gate high while selected | M4 drain to ISUM |
| MD steering to dump | nfet_g5v0d10v5 | W 4 L 0.5, gate high while not selected | M4 drain to DUMP |
| MR dump diode | nfet_g5v0d10v5 | W 20 L 0.5, as the select mirror's diode | DUMP to VSS |

M4 was first drawn at W 4 as planned. Its gate gave r = 0.63, and at that r a hold of twelve cycles leaves r^12 of a 0.3 V step above 1 mV, which the calibration refused at the time. At W 2 we measured r between 0.57 and 0.62 over the span (dc bench, typical, schematic). The saturation margin Vg + |Vt| - Vd does not depend on W. The sat bench gave 469 mV at slow_cold and 474 mV at fast_hot before the drain steering and the lift of C1 were added (see below).

### Hold above ground

On its own, the pedestal of M1 and M3 takes HOLD1 0.30 to 0.45 V below the input, and at 0 V input both hold nodes sit below ground (HOLD1 -305 mV and HOLD2 -258 mV at typical), so the switches whose gates are at 0 V conduct from the hold node's side and the transfer bends at the bottom. We now lift the bottom plate of C1 after M1 or M3 opens. In each kaosa_gate the node LIFT is pulled to VSS while the probe tracks (an NMOS gated by TRACKING, the NAND of TRACKB and CALB) and to VLIFT when it holds (an NMOS gated by the inverse, one gate later). VLIFT is 0.111 VDDH from a res_high_po divider of 103 and 12.9 kohm with a 4 x 4 um MIM (see Supply pairings). The lift does not depend on the level and is the same in calibration, so M1 and M3 stay exact replicas and the calibration removes the lift with the pedestal.

C1 stays the only capacitor on the probed node, and its bottom plate is held at VSS while tracking, so the load is unchanged. LIFT falls as M1's gate rises, while the probed node already drives HOLD1.

The figures are from `signoff sim` runs of the named benches on the schematic, except the rows marked scratch.

| Figure (schematic) | Bench | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| held pedestal on HOLD1, 0 to 2.1 V | hold | +0.17 to +0.21 V | +0.23 to +0.25 V | +0.08 to +0.16 V |
| lowest held HOLD1 or HOLD2, 0 V input (hold_floor_mv) | hold | 156 mV | 181 mV | 120 mV |
| lowest HOLD1 at M1's edges, 0 V input (edge_floor_mv) | hold | -318 mV | -276 mV | -330 mV |
| HOLD2 as M4 reads it, 2.1 V input | hold | 2.35 V | 2.38 V | 2.29 V |
| kick on a 120 fF node behind 1 kohm as M1 closes | hold | 17.6 mV | 17.0 mV | 17.7 mV |
| same kick without the lift | hold (scratch) | 11.8 mV | 9.2 mV | 14.9 mV |
| probe on the bitline, share of it | load | 3.86% | 4.03% | 3.72% |
| probe on SE, CLKI | load | 4.47, 4.48 fF | 5.25, 5.24 fF | 3.73, 3.73 fF |
| saturation margin | sat | | 766 mV | 808 mV |
| rail power | power | 4.84 mW | 3.19 mW | |

Note that HOLD1 still goes below ground for about 0.2 ns after M1 opens, before LIFT rises (edge_floor_mv). This is the break-before-make gap. We estimate that a switch at 0.3 V gate-source voltage moves a hold node by far less than a microvolt in it. The hold bench judges HOLD1 only while M1 is open, outside 0.4 ns before to 0.3 ns after M1 closes and 0.1 ns before to 0.4 ns after it opens. The four dividers draw about 0.17 mA from VDDH.

With the lift, the step of the settled current from 0 V to 0.15 V is as large as mid-span, but the cubic fit is not better. We swept VCAL over 15 levels from 0 V to 2.1 V with probe 0 in calibration and fitted a cubic with kaosa::calibrate (scratch deck, schematic, 20 ps maximum time step, because an earlier lift driver gave 18.8 mV at 100 ps and 7.4 mV at 20 ps). The rms residual is 7.95 mV at typical, 6.06 mV at slow_cold and 5.47 mV at fast_hot, against 7.70, 3.70 and 17.1 mV without the lift. The residuals swing with turns near 0.3 V and 0.8 V of VCAL at typical (HOLD2 near 0.5 V and 1 V), so a cubic cannot follow them. Without the lift they swing as much, with turns near 0.4 V and 1.6 V. r is 0.578 to 0.602 at typical, 0.560 to 0.583 at slow_cold and 0.593 to 0.621 at fast_hot (same runs). The 2 mV target for the fit is not met.

### Calibration source

M3 was first tied to the VCAL line, which the benches drive through 1 kohm onto 1 pF. When a switch opens, its channel charge splits between its two sides by the impedance each side presents during the gate's fall, so the stiff VCAL line took more of M3's charge than a bitline takes of M1's. The calibration then removed a smaller pedestal than acquisition saw. Each probe now takes VCAL through its own 1.96 kohm on 102 fF (RC and CC), which presents M3 with about the impedance that M1 sees on a bitline.

A second, smaller difference came from the lift of C1. Its NAND took TRACKB and CALB on different inputs, so LIFT rose at different times in tracking and in calibration. Swapping the two inputs reversed the sign of the remaining difference. LIFT is now timed from PHI1H and RUNL, the same edge in both modes.

We compared the two paths in a scratch deck of kaosa_core with one probe. The same source drove the probed node and VCAL, and each level was held 20 cycles in calibration and then 12 in tracking. The table gives the settled reading in tracking minus that in calibration, in millivolts at the input (about 6.9 uV of IOUT a millivolt at typical and 7.3 at fast_hot). A positive figure means that the tracked node reads low.

| Circuit (schematic, scratch runs) | Probed node | 0 V | 0.1 V | 0.5 V | 1.0 V | 2.0 V |
|---|---|---|---|---|---|---|
| M3 on VCAL, typical | 1 kohm, 100 fF | 8.8 | 8.5 | 6.0 | 3.8 | -0.5 |
| M3 on VCAL, fast_hot | 1 kohm, 100 fF | 12.1 | 11.6 | 9.7 | 6.0 | 1.0 |
| local 1 kohm and 100 fF, lift from TRACKB and CALB, typical | 1 kohm, 100 fF | 1.9 | 1.8 | 0.6 | -0.9 | -2.6 |
| same, NAND inputs swapped, typical | 1 kohm, 100 fF | -1.9 | -1.6 | -1.1 | -0.8 | 2.3 |
| present circuit, typical | 1 kohm, 100 fF | -0.3 | 0.0 | 0.5 | -0.2 | 0.5 |
| present circuit, fast_hot | 1 kohm, 100 fF | -0.3 | -0.4 | -0.4 | 0.0 | -0.1 |
| present circuit, typical | 100 ohm, 20 fF | -3.4 | -3.0 | -2.2 | -1.2 | -0.4 |
| present circuit, typical | 2 kohm, 30 fF | 14.4 | 13.9 | 12.0 | 8.5 | 4.0 |

The calibration therefore matches nodes like a bitline. A stiffly driven node reads up to 3.4 mV high at 0 V, and a small node behind a weak driver up to 14 mV low. The error is the probed node's own, so it cannot be calibrated away from VCAL, and the probes on SE and the ROM clock, which are driven by gates, carry part of it.

SE and the ROM clock are not like a bitline. The first whole run with this change accepted every calibration, but the SE and clock probes refused their data, because their nodes read low against the calibration at both ends of the swing (whole bench, typical, signoff sim, schematic).

| Reading in acquisition against the calibrated cubic | 0 V | 1.8 V |
|---|---|---|
| SE probe | 8.4 mV low | 12.2 mV low |
| clock probe | 5.2 mV low | 9.1 mV low |

A scratch deck of kaosa_core with rom_column, its clock held low, reproduced the SE figure (64 uV of IOUT at 0 V, about 9.4 mV), while a node of 250 ohm on 30 fF from an ideal source read within 0.5 mV. The two nodes are small and driven by gates, and at the instant M1 opens they take less of its channel charge than a bitline does. We therefore gave the SE and clock probes a smaller calibration capacitor. The figures below are in uV of IOUT at 0 V, tracked minus calibrated, on the static rom_column's nodes (scratch runs, typical, schematic).

| Calibration capacitor | SE node | CLKI node |
|---|---|---|
| 102 fF (7 um) | +64.7 | +44.8 |
| about 45 fF (4.65 um) | +11.1 | -11.6 |
| about 30 fF (3.8 um) | -28.0 | -50.8 |

The SE and clock probes now use the 4.65 um capacitor, which leaves them within 1.7 mV at 0 V. This value was set against the nodes of this ROM column at typical, so a probe on another node needs its own check. In the dc bench the SE and clock probes now track nodes of 2 kohm on 45 fF in place of 1 kohm on 100 fF.

| Figure (dc bench, schematic, signoff sim) | typical | slow_cold | fast_hot |
|---|---|---|---|
| dc_error_mv, worst of four probes, present circuit | 2.78 mV | 2.34 mV | 2.73 mV |
| cubic fit residual, four probes, present circuit | 1.48 to 1.59 mV rms | 0.70 to 0.95 mV rms | 0.57 to 0.67 mV rms |
| dc_error_mv, every probe with the 102 fF source | 2.25 mV | 2.12 mV | 2.57 mV |
| r at 0 V, four probes, same | 0.583 to 0.586 | 0.564 to 0.572 | 0.605 to 0.609 |
| dc_error_mv, M3 on the VCAL line | 8.57 mV | 3.74 mV | 15.9 mV |

The load on the probed node is unchanged, and the load bench gives 4.17% on the bitline, 5.31 fF on SE and 8.31 fF on the clock at slow_cold. The hold bench gives a held floor of 131 mV at fast_hot (signoff sim runs, schematic).

### Drain steering

M5 follows RUN, so a probe that runs keeps its converter biased whether or not it is selected. Its M4 drain goes through MS to ISUM while the probe is selected and through MD to its own dump diode MR otherwise. MR is a copy of the select mirror's diode and carries the same current, so the drain sits at the level ISUM would give it and moves by about the difference between the two switch drops on selection. A running probe that is not selected therefore has no path to ISUM except the off capacitance of MS. The probe whose M5 is off also steers to its dump node, where its floating source can empty without reaching ISUM.

The steering gates are made in kaosa_gate from the latched SEL, so they change only while phase 1 is low, as RUN and CALM do. They are make-before-break. Each gate is driven by an inverter with a W 2 PMOS and a W 0.42 L 2 NMOS, so the switch that turns on does so in a fraction of the time the other takes to turn off. With break-before-make the drain would float, charge towards the rail in a few hundred picoseconds at 30 to 180 uA and then dump that charge into ISUM. During the overlap ISUM and the dump node are tied through two switches, but both sit at nearly the same level.

| Figure (schematic) | Bench, corner | Value | Before steering |
|---|---|---|---|
| saturation margin, M4 | sat, slow_cold | 486 mV | 469 mV |
| saturation margin, M4 | sat, fast_hot | 410 mV | 474 mV |
| drop across MS, 0 V level | scratch run of sat, slow_cold | 42 mV | |
| rail power, one probe at 0.1 V | power, typical | 5.24 mW | 5.32 mW |
| HOLD2 step on selection, first read | isolate, fast_hot | -2.4 mV and +1.9 mV | |
| HOLD2 step on selection, first two reads | scratch run of isolate, typical | +0.1 mV, then -0.6 and -2.1 mV | +336 mV (first isolate deck, earlier circuit, reltol 1e-3) |
| largest difference in r, clock probe running against idle | isolate, fast_hot | 0.048 | |
| largest difference in settled current | isolate, fast_hot | 74.9 uV of IOUT | |

The steering removes the selection kick. The isolate bench calibrates probe 0 twice in one deck, once with the clock probe tracking a 10 ns clock and once with it idle, with the clock on its node in both runs. Its targets (r within 0.005, settled currents within 2 uV) are not met yet, and the bench at typical refuses the calibration of the first run (the 2.1 V level settles at r = 0.709). The levels that settle cleanly differ by 4 to 11 uV between the two runs at typical. Every large difference falls on a level whose last readings are disturbed in both runs, in the cycles where probe 0 samples within a few hundred picoseconds of an edge of the ROM clock (the 1.8 V level near the rising edge and the 0.9 V level near the falling edge). That disturbance is the simulator's. It stays when the clock source is disconnected from the core and drives only its own bench capacitor, and it goes when the source is held at 0 V, where probe 0 settles geometrically at every level with r between 0.577 and 0.583 (scratch runs of the isolate deck, typical, reltol 1e-4, 20 ps steps). The isolate figures therefore wait for the integration settings that the convergence check (review finding L3) selects.

The second running probe adds its own current to the rail while TEN is set. We estimate 0.4 to 0.6 mW at typical from its current of 73 to 123 uA (IOUT of 22 to 37 mV over the output mirror's gain of 6). The power bench runs one probe only, so it does not show this.

### Phases and gates

kaosa_phase makes phase 1 (track) from the high half of CLKS and phase 2 (transfer) from the low half with a cross-coupled NOR pair at 1.8 V. Each feedback path has four long-channel inverters. Two cross-coupled level shifters take the phases to VDDH, where buffers drive the four probes. At typical the track phase rises 1.74 ns after CLKS rises and falls 0.74 ns after it falls, and the dead times are 0.83 ns and 0.97 ns (scratch run, schematic, typical). M1's gate falls from 4.5 V to 0.5 V in 44 ps at typical in that run.

Each probe has static level shifters for RUN, SEL and CALM, dynamic latches that pass them only while phase 1 is low, two NAND3 gates for the track and calibration phases and a NAND2 for the transfer phase, each with a local driver, and the LIFT switches for the bottom plate of C1. In the whole circuit the control register takes the falling edge of CLKS (through a kit inverter), so its outputs change at the start of the low half, reach the latches while they are open, and first act on the next track phase.

### Mirrors and beat

The select mirror is a pair of nfet_g5v0d10v5 at W 20 L 0.5 (W/L 40), which holds ISUM between 0.88 and 0.97 V over the span. The output mirror is a PMOS cascode with a gain of 6. IOUT spans about 22 to 37 mV into 50 ohm at typical.

BEAT comes from a kit flip-flop (sky130_fd_sc_hd__dfxtp_1) whose D input is the ROM clock node itself and whose clock is SAMPLE, an inverter on the 1.8 V phase 1 in kaosa_phase that rises as phase 1 falls. BEAT is therefore the ROM clock's level at each sampling instant and rises once a beat period, and nothing loads the clock probe's C2. SAMPLE rises 489 ps before PHI1T of the clock probe falls (beat bench, fast_hot), so BEAT leads the clock probe's samples by about five sampling cycles. Only one sample a beat period can fall inside the flip-flop's aperture, since each sample moves 100 ps, so BEAT cannot rise twice in one period.

| Figure (schematic) | Bench, corner | Value |
|---|---|---|
| beat periods without exactly one rising BEAT | beat, fast_hot | 0 of 2 |
| added capacitance, ROM clock | load, slow_cold | 7.90 fF (5.31 fF with the comparator) |
| added capacitance, bitline and SE | load, slow_cold | 4.17% and 4.98 fF |

Against the SE probe, which is the same probe without the flip-flop, the D input adds 0.7 to 3.1 fF to the clock node over the ramp, the most near its switching threshold (load bench, slow_cold). With the comparator gone the clock probe's r is 0.577 to 0.584 on the levels that settle cleanly, the same as probe 0's, against 0.62 to 0.68 with the comparator (scratch run of the isolate deck with probe 3 calibrated, typical, reltol 1e-4). Its calibration there is refused at 2.1 V and 1.8 V by the clock-edge disturbance described under the drain steering.

## Readout timing

Each sample is read 0.25 ns after CLKS rises in the next cycle, late in its own transfer phase, while C1 and C2 still share it. Phase 2 falls 0.60 ns (fast_hot) to 0.90 ns (slow_cold) after CLKS rises, and phase 1 rises 1.5 to 2.3 ns after it, so the next level or input reaches C1 only after the reading (scratch run of kaosa_core, DC input, schematic). The first schedule read in the next track phase, 4.75 ns after CLKS rose, when C1 already held the next level. In a DC sweep the reading then sees the constant held level plus whatever couples from C1, so the last reading of each level saw the next level.

IOUT then has 3.1 ns (slow_cold) to 3.7 ns (fast_hot) to settle from the start of phase 2. At slow_cold it is still 0.3% of its last step away at the reading. A settling error that is a fixed share of each step leaves the recursion geometric with the same r, so calibration absorbs it, and in acquisition it only mixes 0.3% of the previous sample into each rebuilt one.

## Simulator settings

We chose the integration method and tolerances with a scratch deck of the core in which probe 0 is calibrated (eight levels held 14 cycles) and then tracks 2.0, 1.0 and 0.1 V, 138 cycles in all. The check compares the last three readings of every level, in millivolts at the input, against a tight reference (gear, reltol 1e-5, chgtol 1e-18, 2043 CPU seconds). The deck ran on the core before the drain steering and the lift of C1.

| Setting | CPU s, typical | Worst difference from the reference, typical | Readings about the fit |
|---|---|---|---|
| trap, reltol 1e-3 (ngspice's default) | 57 | 98.7 mV | |
| trap, reltol 1e-4 | 132 | 9.8 mV | |
| trap, reltol 1e-3, trtol 1 | 98 | 10.5 mV | 1.66 mV rms |
| gear, reltol 3e-4 | 101 | 10.0 mV | 1.47 mV rms |
| gear, reltol 2e-4 | 114 | 9.7 mV | 0.55 mV rms |
| gear, reltol 1e-4 | 150 | 3.1 mV | 0.20 mV rms |
| gear, reltol 1e-3, chgtol 1e-17 | 194 | 1.5 mV | 0.21 mV rms |
| gear, reltol 1e-4, chgtol 1e-17 | 509 | 1.7 mV | 0.06 mV rms |
| gear, reltol 1e-4, trtol 1 | 260 | 2.1 mV | 0.06 mV rms |
| trap, reltol 1e-4, trtol 1 | 195 | 0.66 mV | 0.07 mV rms |

At fast_hot the reference run was not made, and against gear, reltol 1e-4, chgtol 1e-17 it gave 5.0 mV for gear at reltol 1e-4 and 1.2 mV for trap at reltol 1e-4 with trtol 1, so fast_hot has no converged reference yet. The configuration therefore uses trap at reltol 1e-4 with trtol 1, the only setting that passes the 1 mV criterion, at typical. Its check at fast_hot is still open. The tight trtol keeps the truncation error of the switch edges small, which reltol alone does not.

ngspice reduces trtol to 1 by itself whenever the netlist holds an XSPICE device ("Reducing trtol to 1 for xspice 'A' devices" in the log), which halves the median time step of the whole circuit. A 101 ns run took 1623 time points (median step 63 ps) with the control register replaced by static kit buffers, and about 3000 (median 22 ps) with a single d_pullup or dac_bridge added and nothing else changed (scratch runs, typical, default tolerances). Since the trtol of 1 is also the setting that passes the check, it costs the whole deck nothing more. The whole deck first kept reltol 1e-3 for CPU time, which the table puts 10 mV from the reference, and refused every calibration there. It now runs at the configuration's setting with the KLU solver, at 3.81 CPU seconds a cycle at typical and 3.71 at fast_hot over 784 cycles, about 50 CPU minutes a run (signoff sim, schematic). That is still more than the 20 minutes that the review set. A 40-cycle piece of the deck took 37,219 time points (10,235 of them rejected) and 4.8 Newton iterations per accepted point, and 70% of its time went to loading the device models, about 620 transistors. With the ROM clock held low the same piece took 27% less (scratch runs, typical). When the eight whole runs of a configuration share the 8 cores, each costs 5.2 to 5.5 CPU seconds a cycle (signoff sim, schematic, 2026-12-24), and .ci/run in a clean clone took 4538 s (76 minutes) of wall time against the 60 that are allowed. On a 30-cycle piece of the whole deck (scratch runs, typical), ngspice's bypass option saved 24% of the time but moved IOUT by up to 4.4 uV, about 0.7 mV at the input, and reltol 2e-4 saved 18% but moved it by 16 uV, against about 3 uV of numerical scatter in the reference itself. Neither was taken, and abstol and vntol gave no gain. KLU took the piece from 164 to 132 s and is kept. The CPU budget stays open in signoff/pending.

## Convergence in the time step

We extended the convergence check of Simulator settings to the maximum time step. The dc and isolate benches ran at typical and fast_hot with the step limited to 100, 20 and 10 ps, at the configuration's setting (trap, reltol 1e-4, trtol 1, KLU), from studies/convergence.toml (make convergence, not run by CI). benches/dc.sp gives no tmax, so ngspice limits its step to the tstep of 100 ps, and benches/isolate.sp gives 20 ps. Every reading that calibration uses (each reading of a level after the first two) is compared with the 10 ps run's and referred to the input through the slope of the 10 ps calibration's cubic at that level. The rebuilt test levels are compared directly. A setting passes when every level lies within 1 mV of the 10 ps run.

The 10 ps dc runs stopped at 4815.1 ns at both corners with "Timestep too small", at the instant where probe 2 leaves calibration. The same instant passed for probes 0 and 1. ngspice wrote the waves up to that point, so the 10 ps reference covers probes 0 and 1 completely and the first seven calibration levels of probe 2. The 2.1 V level and the test levels of probe 2 and all of probe 3 have no 10 ps reference. The study decks at 20 and 10 ps are therefore split into probes 0 and 1 (dc_10_first, dc_20_first) and probes 2 and 3 (dc_10_second, dc_20_second, with dc_100_second as its own 100 ps run). The second halves were not run.

| Run (schematic, scratch runs of the study) | Corner | Step | CPU s | Readings against 10 ps, worst | Rebuilt levels against 10 ps, worst | Cubic residual, probes 0 and 1 | dc_error_mv |
|---|---|---|---|---|---|---|---|
| dc, whole deck, stopped at 4815 ns | typical | 10 ps | 1623 for 477 cycles (3.40 a cycle) | reference | reference | 1.70, 1.68 mV | not printed |
| dc_100 (benches/dc.sp) | typical | 100 ps | 1777 for 732 cycles (2.43 a cycle) | -1.35 mV (probe 0, test 1.7 V) | +0.84 mV | 1.60, 1.59 mV | 3.00 |
| dc_20_first | typical | 20 ps | 939 for 368 cycles (2.55 a cycle) | -1.29 mV (probe 0, test 1.7 V) | +0.99 mV | 1.63, 1.60 mV | 2.73 (probes 0 and 1) |
| dc, whole deck, stopped at 4815 ns | fast_hot | 10 ps | 1615 for 477 cycles (3.39 a cycle) | reference | reference | 0.64, 0.62 mV | not printed |
| dc_100 (benches/dc.sp) | fast_hot | 100 ps | 1683 for 732 cycles (2.30 a cycle) | +1.13 mV (probe 0, 1.471 V) | -1.08 mV | 0.42, 0.43 mV | 2.88 |
| dc_20_first | fast_hot | 20 ps | 904 for 368 cycles (2.46 a cycle) | -1.00 mV (probe 1, 1.786 V) | +0.70 mV | 0.46, 0.45 mV | 2.49 (probes 0 and 1) |

The CPU seconds of the 100 and 20 ps runs are the user and system time of signoff sim with its post, and those of the 10 ps runs were read from the process every 5 s. The machine carried 9 to 11 runs on 8 cores throughout, so every figure is higher than the same run on an idle machine (the whole run's 3.4 CPU s a cycle was measured on a lighter load).

Neither 100 ps nor 20 ps passes at typical, and 100 ps misses at fast_hot. The differences do not shrink with the step, though. The 100 and 20 ps runs agree with each other within 0.93 mV at typical and 0.89 mV at fast_hot, and both lie about 1.3 mV from the 10 ps run on the same reading (probe 0 at the 1.7 V test). The scatter is 7 to 9 uV of IOUT from run to run. We read it as the numerical floor of reltol 1e-4 and not as a truncation error of the step, which would shrink from 100 to 20 ps. A 10 ps step costs 40% more CPU time on the dc bench (3.40 against 2.43 s a cycle at typical) and buys no convergence, so we keep the benches at their steps. The 1 mV criterion needs a tighter tolerance, not a shorter step. The calibrated DC error moves by at most 1.08 mV with the step and stays near 3 mV against its 10 mV row. The residual of the cubic stays at 1.6 to 1.7 mV rms at typical and 0.4 to 0.6 mV at fast_hot at every step, so the 5.5 to 8 mV seen in the earlier scratch sweeps at 20 ps does not come from the step.

| Isolate run (schematic) | Corner | Step | CPU s | isolate_r | isolate_uv | select_step_mv | Readings against 10 ps, worst |
|---|---|---|---|---|---|---|---|
| isolate_10 | typical | 10 ps | 1087 | 0.00593 | 4.905 | -0.208 | reference |
| isolate_20 (benches/isolate.sp) | typical | 20 ps | 721 | 0.00581 | 4.146 | -0.189 | +1.26 mV (clock idle, 0.529 V) |
| isolate_100 | typical | 100 ps | 568 | 0.00496 | 8.038 | 0.286 | +1.06 mV (clock running, 0.214 V) |
| isolate_10 | fast_hot | 10 ps | 1041 | 0.00192 | 8.435 | 0.058 | reference |
| isolate_20 (benches/isolate.sp) | fast_hot | 20 ps | 709 | 0.00334 | 8.266 | 0.120 | -1.21 mV (clock idle, 0.843 V) |
| isolate_100 | fast_hot | 100 ps | 554 | 0.00849 | 8.791 | 0.118 | +1.36 mV (clock idle, 0.214 V) |

On the isolate deck the 10 ps step costs twice the CPU time of 100 ps, and the readings at 20 and 100 ps scatter by the same 1.1 to 1.4 mV at the input. The isolate_current row misses at every step, with 4.1 to 8.8 uV against 2 uV, and isolate_ratio misses at typical at 10 and 20 ps (0.0059 and 0.0058) and at fast_hot at 100 ps (0.0085). Both rows move between runs by more than their limits, since the difference that they take between two calibrations is as large as the numerical scatter of one reading (7 to 9 uV). They cannot be judged at reltol 1e-4 at any step.

## Run length

Calibration fits r(V) over the whole sweep (doc/calibration.md), so most levels are held 10 to 15 cycles instead of 24, and the drain steering removes the selection kick, so the preset at VDD before each sweep is 4 cycles instead of 10. The holds are graded for readout noise (see Readout noise). Each probe's run is then:

| Part | Cycles | Reason |
|---|---|---|
| preset at VCAL = VDD | 4 | the converter's rail comes up with RUN |
| calibration sweep, -0.1 to 2.1 V | 105 (20, 10, 10, 11, 12, 13, 14, 15) | settling bound under 1 mV with 64-average readout noise |
| precharge at VDD | 3 | the register's preset on VCAL before M1 first tracks |
| first samples dropped | 3, or 13 on the bitline probes | one cycle of register latency and two dropped; the bitline probes first run through 10 ROM cycles of alternating data |
| samples | 100 | one ROM period in equivalent time |

With three cycles before the first probe and one after the last, the whole run is 884 sampling cycles, against 784 before the holds were graded and 1048 before r(V) was fitted over the sweep. The 28-cycle wait that placed probe 0's first closing of M1 just ahead of SE is gone, because the enable bench now checks that case on its own (see Enable from a stale hold).

The dc bench figures of the earlier table came from gear at reltol 1e-4, before the setting was changed.

## CPU time of a whole run

We measured where a whole run's time goes on the first 20 cycles (202 ns) of the whole deck at typical, at the configuration's setting with KLU (scratch runs of commit 00b4f1a, schematic, one thread on a loaded machine). Every change below was made in a scratch copy of the deck and changes nothing else.

| Piece of the whole deck | Analysis time | Accepted points | Rejected points | Newton iterations | Device load share |
|---|---|---|---|---|---|
| as committed | 84.5 s | 13701 | 5175 | 66074 | 71% |
| ROM clock held low | 58.9 s (-30%) | 9684 | 3442 | 44969 | |
| bypass = 1 | 68.5 s (-19%) | 13701 | 5175 | 66074 | 65% |
| gates of probes 1 and 2 replaced by DC sources, 144 transistors fewer | 78.0 s (-8%) | | | | |
| control register (d_cosim, bridges and buffers) replaced by DC sources | 78.2 s (-7.5%) | same as committed | | | |

The circuit has about 800 transistors, and the kit's BSIM4 cards (rbodymod 1) give it 3642 equations. By block: rom_periph 145, rom_bitline 9, rom_refline 7, ctrl_io 74, kaosa_core 402 (the phase generator 340, of which the four 5 V gates are 72 each, the four probes 8 each, the beat flip-flop 24 and the mirrors 6) and the loads 8. A 40-cycle piece took 192.7 s, with 26658 accepted and 10077 rejected points, 128256 iterations and 139 s of device loading.

The sampler alone takes about 488 time points a cycle. About 215 of them fall within 2 ns after CLKS rises and 230 within 5 to 7 ns, where the phase generator's edges cascade through the 5 V gates, and only about 2.5 points a 0.25 ns fall in the quiet spans. The ROM adds about 200 a cycle, and the median step is 8.7 ps. The cost is therefore set by the number of time points at the switching edges, which trap at reltol 1e-4 and trtol 1 needs to converge (Simulator settings), and not by the device count or the XSPICE register. Removing devices from the quasi-static gates or the register saved under 8% each.

The attempts on the budget of 12 CPU minutes a run are:

1. Shorter runs. Fitting r(V) over the sweep took the run from 1048 to 784 cycles (3.8 CPU s a cycle, about 50 CPU minutes). Grading the holds for readout noise and dropping the wait for probe 0's phase then made it 884 cycles.
2. Fewer devices. The largest cuts that keep the circuit's function, the idle probes' gates and the register, gave 8% and 7.5% on the 20-cycle piece.
3. Solver settings. bypass saved 19 to 24% but moved IOUT by up to 4.4 uV (0.7 mV at the input), reltol 2e-4 saved 18% and moved it by 16 uV, and the settings at reltol 1e-3 took a half to a third of the time on the convergence deck but lie 10 to 99 mV from its reference (Simulator settings). KLU saves 20% and is kept. The ROM clock held low shows what the ROM's edges cost, but it is not a setting the run can use.

Twelve CPU minutes over 884 cycles would need 0.8 CPU s a cycle, a fifth of today's cost, and no lever measured here gives more than a third. The budget stays open in signoff/pending with the whole bench's own figure (cpu_s_per_cycle). The whole runs of 2026-12-25 at the three corners reported 7.07, 7.26 and 6.97 CPU seconds a cycle at typical, slow_cold and fast_hot (cpu_s_per_cycle, signoff sim, schematic), while three whole runs and five other simulations shared the 8 cores. The first 20 cycles of the same deck took 89.3 s of analysis time with six other simulations running, and 86.6 s with the register's clock bridged as before, against 84.5 s at 00b4f1a, so the circuit's changes since then cost about 6% a cycle and the rest is the machine's load. Eight whole runs side by side, as CI runs them, cost about as much a cycle as these.

Against the runs before the holds were graded and the register got its preset (CI of 00b4f1a, schematic), the bitline error moved by 0.10, 0.09 and 0.06 mV and the SE rise excess by 0.9, 21.0 and 0.4 ps at typical, slow_cold and fast_hot, and every function row stayed met with 902 checks instead of 800. The SE edge at slow_cold spans two samples 100 ps apart, and a shorter run moves where the samples fall on it, which we take to be the cause of the 21 ps. We have not run the old schedule on the new circuit to confirm it.

The levers not yet tried are one calibration sweep for all four probes with the selection rotating, which needs CALM on every probe at once and so a change to the register's R7 rule, and a phase generator with fewer cascaded edges.

## Readout noise

The locked rows judge noiseless readings against the simulated node, but a bench reads IOUT through a 50 ohm termination with noise of its own. The noise bench (benches/noise.sp) holds probe 0 at 1.2 V, selected, into 50 ohm and 2 pF, and integrates the output noise of .noise from 100 kHz to 100 GHz. The kT/C of C1 and C2 is added by hand, since devices are silent in a transient and a clocked .noise is not available, so the figure is an estimate. It is referred to the input by the slope of the settled current against the held level, from a 0.2 V step in the same deck.

| Figure (noise bench, signoff sim, schematic) | typical | slow_cold | fast_hot |
|---|---|---|---|
| noise of one reading at IOUT | 59.4 uV | 49.9 uV | 68.7 uV |
| slope of IOUT against the input | 6.85 uV/mV | 6.52 uV/mV | 7.75 uV/mV |
| noise referred to the input, one reading | 8.67 mV | 7.66 mV | 8.87 mV |

At typical the termination alone gives 45.1 uV, its kT/C on 2 pF. The select mirror adds 36.1 uV, the kT/C of C2 6.8 uV, the degeneration resistor 3.4 uV and M4 1.7 uV. A reading is therefore set by the output network and the select mirror, not by the probe, and a larger output swing is the lever that would help: at a given load the termination's noise stays while the signal grows with the output mirror's gain.

The whole bench's post (benches/whole/post.tcl) rebuilds every probe a second time with seeded Gaussian noise added to every IOUT reading, calibration sweeps included. The noise is 59.4 uV over the square root of the number of scope averages, 64 in the post (`averages`), so 7.4 uV a reading. It prints the bitline rebuilt from those readings as bitline_noisy_mv, which a project row holds to 15 mV at typical. The locked rows keep the noiseless figures.

With the graded holds every calibration accepted the noisy readings, and the bitline was rebuilt to 3.64 mV rms at typical, 3.38 mV at slow_cold and 4.76 mV at fast_hot, against 1.81, 1.57 and 4.11 mV from the same readings without noise (whole bench, signoff sim, schematic, seed 1).

The first calibration refused the noise of 64 averages. With 9-cycle holds the settling test of a level moves by 1 mV or more when r moves by two standard errors, and the noise of a few microvolts widens that error. The holds are now graded from 10 cycles at the bottom of the sweep to 15 at the top, where the transfer is steepest and the noise weighs most, with 20 at the first level, which steps about 1.9 V from the preset. In tests/tcl/calibrate.test the probe model takes those holds with the whole run's noise under ten seeds, with the worst settling lag 0.58 mV (calibrate-4.1), and refuses the same noise on 9-cycle holds (calibrate-4.2). A ramp rebuilt in the model with the noise lies 5.47 mV rms from its node (calibrate-4.3), against the 5 mV that the test expects, and stays a listed miss. The noise of one averaged reading gives about 3 mV at the input through the charge-sharing inverse, and the model's transfer is flatter near 2 V.

## Enable from a stale hold

A probe that has been idle, or has just ended a calibration sweep at -0.1 V, holds C1 near 0 V or below. When its M1 first closes on the bitline, which floats at its precharge level ahead of SE, C1 takes charge from the line and the sense margin falls. The enable bench (benches/enable.sp) enables probe 0 and then probe 1 with CAL low, once after 1 us idle and once straight after a sweep that ended at -0.1 V, each with its first closing of M1 150 ps before SE, at slow_cold where the ROM's margin is least. It prints the worst BL - BLREF at SE over the reads of 1 and of 0, and the DOUT errors.

| Figure (enable bench, signoff sim, schematic, slow_cold) | Margin |
|---|---|
| without a preset (tests/faults/ctrl_preset_unused.patch) | 82.1 mV |
| register preset of 2 cycles | 109.7 mV |
| register preset of 3 cycles, as built | 105.9 mV |
| steady kick of a read of 0 after a read of 1 | 11.3 mV |

A first closing without a preset cost 33 to 40 mV of margin. The register now holds CALM for three cycles after a probe is selected with CAL low, or after CAL falls, so M3 brings C1 to VCAL at the precharge level before M1 tracks (doc/kaosa_ctrl.md). The two rows, a margin of at least 100 mV and no DOUT error at slow_cold, are met with 0 DOUT errors, and the preset fault is caught by the margin row. Two preset cycles gave a larger worst margin in this bench, but a first closing still cost 5.7 mV against a steady one, so three are kept. At typical and fast_hot M1 first closes after SE in the bench's timing, so those corners do not exercise the kick. The ROM's own margin at fast_hot on reads of 1 is 106.2 mV, close to the 100 mV budget without any probe (enable bench, fast_hot). The enable run costs about 3.9 CPU minutes.

## Supply pairings

The lift of C1 offsets the pedestal of M1 and M3, which grows with the 5 V gate swing, but VLIFT first came from VDD. At fast_hot with VDD at 1.62 V and VDDH at 5.5 V the hold floor fell to 51.7 mV, against 131.2 mV at 1.98 V (hold bench at `--at vdd=1.62`, signoff sim, schematic). VLIFT is now 0.111 VDDH, the same 0.309 VDD wherever the supplies move together, and the floor at that pairing is 130.9 mV. A project row holds it at fast_hot with VDD 1.62 V, and the saturation row at fast_hot with VDDH 4.5 V, where the specification draws its saturation curve, gives 481.2 mV.

The RUN, SEL and CALM shifters had input NMOS of W 1, which never overcame the cross-coupled PMOS at slow_cold with VDD at 1.62 V against VDDH at 5.5 V, so a rising control was lost. Their input NMOS are now W 4. The ctrl bench (benches/ctrl.sp) drives probe 0's RUN, SEL and CALM through eleven states and checks the latched 5 V gate levels at that pairing. It gives 0 wrong levels in 80 checks and 6378 ps from a shifter settling to its latch closing (signoff sim, schematic), against rows of 0 and 1000 ps.

## Bitline capacitance and the probe's load

The bitline is computed in doc/rom_column.md at 114 fF (typical) and 131 fF (slow_cold) from its cell and pitch, and rom_bitline simulates at 110.9 fF and 125.1 fF. The load bench measures the probe's added capacitance while tracking as the difference between the currents into a probed bitline and its twin without a probe, under a 12 mV/ns ramp.

| Figure (load bench, schematic, make check of 2026-12-24) | typical | slow_cold | fast_hot |
|---|---|---|---|
| probe on the bitline, share of it | 3.89% | 4.17% | 3.70% |
| probe on SE | 4.45 fF | 5.31 fF | 3.77 fF |
| probe on CLKI, with the beat flip-flop | 6.31 fF | 8.27 fF | 6.27 fF |

The probe's load therefore fits 5% of the bitline at slow_cold, with 0.8% to spare on the schematic (review finding R1). The drawn core's wiring on C1 is not included yet, so this stays open until the core and the bitline are extracted.

## Design failures

- The first load bench drove each node through 100 ohm alone. Trapezoidal integration rang on the source currents by several microamps, and the window averages gave 5.8 fF at typical and 4.6 fF at slow_cold. Each probed node now has a twin without a probe on the same real load, and the figure is the difference of their currents.
- Selecting a probe moves the source of its M4 by volts and kicks HOLD2 by about 0.6 V through the gate-source capacitance. The first gm bench read a probe three cycles after selecting it and gave a ratio of 29%. Each calibration now starts with ten cycles at VCAL = VDD, and the gm bench waits 18 cycles. The drain steering now keeps M5 on in every running probe, and the isolate bench reads a step of 2.4 mV or less on selection, so the schedules now keep four preset cycles, for the rail that comes up with RUN.
- M4 at W 4 gave r = 0.63, and the calibration refused 12-cycle holds (2 mV left of a 0.3 V step). M4 is now W 2 (r 0.57 to 0.62). Levels were then held 14 cycles, and are now held 9 with r fitted over the whole sweep.
- The plain beat inverter on the clock probe's HOLD2 raised its r to 0.66, and to 0.69 near the inverter's threshold, through the Miller effect on its overlaps. The input stage is now cascoded and minimum size. In the whole circuit the clock probe still reached r = 0.74 near 1.2 V, and 16-cycle holds were refused, so the clock probe's levels are held 24 cycles. The comparator's load also leaves the clock probe's cubic at 11 mV rms (dc bench, typical). The comparator is now replaced by a flip-flop on the ROM clock node, and the clock probe's levels are now held 9 cycles like the others.
- The dc bench first selected the next probe in the cycle whose sample was still to be read, so the last test level of each probe read the next probe. Each probe's run now ends one cycle later.
- A dummy switch driven from VDDH, which turns on after M1 or M3 opens, made the pedestal positive (+0.29 to +0.60 V) but more level dependent, and the cubic residual grew from 6.6 mV to 13.6 mV rms (scratch run, schematic, typical). It was taken out. This is the first recorded attempt on the dc_error row.
- A same-size dummy NMOS on HOLD1, driven by the NOR of M1's and M3's gates, took the held pedestal to +0.29 V at 2.1 V and +0.53 V at 0 V and HOLD2 to 2.40 V at the top (hold bench, scratch, schematic, typical). It also loaded C1 with its gate during the transfer, so r fell to 0.44, below its 0.45 floor, and the cubic residual rose to 14.3 mV (100 ps step). A smaller dummy is not possible at the minimum W and L, and every device on HOLD1 adds load on the probed node. We lift the bottom plate of C1 instead.
- A PMOS half (W 0.42 L 0.5) beside M1 and M3, driven by the inverted phases, is off at 0 V input and cancels only its overlap charge. The held HOLD1 stayed at -127 mV at 0 V input and typical (hold bench, scratch), and the added junction took the bitline row to 5.17% at slow_cold (load bench, scratch). It was not kept.
- The first lift pulled LIFT down two gates after M1 closed. The charge it then drew through M1 fell inside the load bench's window, and the bitline figure rose from 4.16% to 4.26% at slow_cold. Pulling LIFT down from PHI1H, before M1 closes, gave a pedestal of +0.38 V while LIFT floated at M1's opening, and with a second pull-down held until M1 opened it gave 4.16% but 5.43 fF on SE against 5.31 fF. LIFT now falls with M1's gate (4.03% and 5.25 fF).
- In the whole run the upper cells must not include the listed leaf blocks, which the simulation set-up supplies. The first rom_column.spice did, and ngspice warned of each subcircuit defined twice.

- The first isolate deck ran at the default reltol of 1e-3. Probe 0's held level wandered by up to 26 mV from one cycle to the next with VCAL settled, and the calibration was refused at 0.6 V (ratio 1.005). The deck now sets reltol 1e-4 and a 20 ps step limit, and both runs take 6.4 minutes at typical (1.5 CPU seconds a cycle).
- That deck also selected probe 0 in cycle 11, when its hold node was still settling from the operating point by 3.6 mV a cycle, so the step on selection could not be read. Selection is now in cycle 17.
- At reltol 1e-4 the readings of probe 0 are still disturbed by 20 to 50 uV of IOUT where its sampling instant meets an edge of the bench's ROM clock, even with that clock disconnected from the core. The isolate targets (r within 0.005, 2 uV) are unmet at typical and fast_hot for this reason. A run at reltol 1e-4 with method=gear and 100 ps steps showed the same disturbance.

- The register's preset first ended a cycle early in the whole circuit, though the logic bench passed. CLKS reached the co-simulated register through a bridge with an unknown band between 0.85 and 0.95 V, and Icarus takes both 0 to x and x to 1 as a posedge, so every edge of CLKS clocked the register twice. CLKS now has a bridge of its own with one threshold at 0.9 V.
- The first lift came from 0.3 VDD, so at fast_hot with VDD at 1.62 V against VDDH at 5.5 V the hold floor fell to 51.7 mV. VLIFT now follows VDDH (see Supply pairings).
- The RUN, SEL and CALM shifters at W 1 lost every rising control at slow_cold with VDD at 1.62 V against VDDH at 5.5 V. Their input NMOS are now W 4 (see Supply pairings).

- In the clean-clone CI of 3ec6226 the dc bench at slow_cold was stopped by its 30-minute limit, and dc_error was not measured there. With the graded holds the bench is 732 cycles, and at typical it took 29 minutes while the eight whole runs shared the cores. Run again while the CI run finished its last benches, it took about 23 CPU minutes and gave 2.36 mV (signoff sim, schematic). Its limit is now 60 minutes.
- In the same CI the planted preset fault was not caught. The fault run patched rtl/kaosa_ctrl.sv in its copy of the project, but the enable bench co-simulates the compiled register, and the copy kept the build/rtl of the unpatched source, so the margin stayed at 105.95 mV. The fault now rebuilds the register (`make -B rtl`) after the patch, and its run gives 82.19 mV, which fails the row (signoff run --only faults in a clean clone, the fault's own run; the clean baseline of that run was stopped).

The ROM column's own failures are in doc/rom_column.md, and those of the control register in doc/kaosa_ctrl.md.
- In the whole circuit (make check, schematic) the calibrations measured r of 0.67 to 0.75 at some levels, against 0.57 to 0.62 for the core alone in the dc bench, so 14-cycle holds were refused on probe 1 at typical, on probes 1 and 2 at slow_cold and on probes 0 and 1 at fast_hot. At fast_hot the 2.1 V level of probe 2 and the 0 V level in the dc bench did not settle at all (ratio just above 1). The SE and clock probes, whose nodes sit at 0 V for half the period, gave currents up to 50 uV of IOUT past the end of the calibrated span, beyond its 5 mV margin, and were refused. With no rebuilt clock no waveform is judged, so bitline_error and se_rise_excess are not measured yet. We have not yet separated how much of the scatter in r is numerical (reltol 1e-3 on IOUT) and how much is coupling from the ROM's activity into the hold nodes. In mismatch sample 3 at typical only the SE probe was refused, and the chain worked end to end: the bitline was rebuilt to 7.15 mV rms and the reference bitline to 7.43 mV rms over 100 samples each, and the rebuilt clock's fall came 16 ps early (whole bench, schematic). This is the first recorded attempt on the function rows.

- The dc bench on the core with the lift, the drain steering and the beat flip-flop, read in the transfer phase, calibrated from 9-cycle holds and run at trap with reltol 1e-4 and trtol 1, gave a worst DC error of 8.57 mV at typical, 3.74 mV at slow_cold and 15.9 mV at fast_hot (make check in a clean clone, schematic). The cubic leaves 1.6 to 1.8 mV rms at typical, 1.0 mV at slow_cold and 0.6 mV at fast_hot, and the four probes' r lie within 0.005 of each other at every corner. Every probe errs alike, by -0.4 to -3 mV at 2.0 V and -8.5 mV (typical) to -15.9 mV (fast_hot) at 0.1 V. The calibration charges C1 through M3 from VCAL, which the bench drives through 1 kohm onto 1 pF, while the probe tracks its node through M1 onto 100 fF behind 1 kohm. The channel charge of a switch splits towards the side with the lower impedance, and it grows as the level falls, so the pedestal that calibration removes is not the one that acquisition sees. This is the second recorded attempt on the dc_error row.
- The cause was confirmed in a scratch deck that drove the probed node and VCAL from one source (see Calibration source). With equal source impedances the two paths agreed within 2.6 mV, and the rest followed the lift's timing. Each probe's M3 now takes VCAL through 1.96 kohm on 102 fF, and the lift is timed from PHI1H. The dc bench then gave 2.25 mV at typical, 2.12 mV at slow_cold and 2.57 mV at fast_hot, and 2.78, 2.34 and 2.73 mV once the SE and clock probes had their smaller source (signoff sim, schematic), which meets the 10 mV row at every corner. This is the third recorded attempt on the dc_error row.

- One whole run at typical was made outside CI at the configuration's setting (trap, reltol 1e-4, trtol 1, with KLU), from the committed deck with only its .option line changed (scratch run, schematic, 6.26 CPU seconds a cycle, 82 CPU minutes). Every calibration was accepted, with cubic residuals of 1.4 to 1.6 mV rms and r from 0.580 to 0.584 at 0 V on all four probes. The SE and clock probes then refused their data, because their nodes held at 0 V read beyond the calibrated 0 V end by 37 and 56 uV of IOUT at the first refused sample, that is 5.4 and 8.1 mV below 0 V against a margin of 5 mV. This is the pedestal mismatch that the dc bench shows as errors growing towards 0 V. function_failures was 2 (the two refused probes), with 0 of 791 ROM reads wrong and 0 of 4 beat periods failed. As a diagnostic only, the same readings with the margin widened to 20 mV in a scratch copy of the post rebuilt the bitline to 1.33 mV rms and the reference bitline to 1.74 mV rms, put the SE crossings within 11 ps and the clock's fall within 3 ps, and gave an SE rise excess of 98 ps. The library keeps its 5 mV margin, since the currents beyond it are a real error of the probe. This is the second recorded attempt on the function rows.

- With the calibration sources and the lift timed from PHI1H, the whole run at typical at the configuration's setting accepted every calibration (cubic residuals 1.40 to 1.63 mV rms) and refused no data. It read all 791 ROM reads correctly, held one BEAT in each of 4 beat periods, rebuilt the bitline to 1.76 mV rms and the reference bitline to 1.81 mV rms, put the SE crossings within 10 ps and the clock's fall within 2 ps, and gave an SE rise excess of 102.5 ps, so 0 failures of 800 checks (whole bench, signoff sim, schematic, 3.82 CPU seconds a cycle). This is the third recorded attempt on the function rows, and the first that meets them at typical. The same run with 102 fF sources on every probe still refused the SE and clock probes.

- In CI of the commit before the calibration span was widened, the whole run met every function row at typical, at fast_hot and in mismatch samples 1, 2, 3 and 5, but the SE probe refused its data at slow_cold and in mismatch sample 4 (798 of 800 checks, one failure each). The static pedestal was not the cause: in a scratch deck of the core at DC the SE probe's tracked and calibrated currents at 0 V differed by +11, +23 and -29 uV of IOUT at typical, slow_cold and fast_hot, under 4.2 mV at the input. The cause is the node itself. SE and the ROM clock dip below ground just before they rise, through the Miller coupling of their drivers: SE by 41 mV at typical, 105 mV at slow_cold and 52 mV in sample 4, CLKI by 43 to 59 mV (whole bench, schematic). The probe samples the dip faithfully, and at slow_cold sample 74 read 20.889 mV of IOUT against 20.838 mV at the calibrated 0 V end. At the cubic's slope of about 6.8 uV of IOUT a millivolt that is about 7.5 mV below 0 V, beyond the 5 mV margin, so the probe was refused. The eight calibration levels now run evenly from -0.1 V to 2.1 V (benches/whole/schedule.tcl), which keeps the dip inside the span. The whole run then gave 0 failures of 800 checks at typical, slow_cold and fast_hot and in all five mismatch samples, with the bitline rebuilt to 1.91 mV rms at typical, 1.66 mV at slow_cold, 4.17 mV at fast_hot and 1.78 to 2.32 mV in the samples, and an SE rise excess of 102.4, 111.3 and 106.9 ps and 64 to 113 ps in the samples (signoff sim, schematic). This is the fourth recorded attempt on the function rows, and the first that meets them at every corner and sample. VCAL must therefore reach -0.1 V, 100 mV below the 0 to 2.1 V of the architecture's port table.

## Source impedance of the probed node

The pedestal that M1 leaves on HOLD1 depends on the probed node as well as on the level, because the node takes part of M1's channel and overlap charge while the gate falls and is still connected to HOLD1 until M1 cuts off. The calibration source of the bitline probes (1.96 kohm on 102 fF inside the probe) is matched to a bitline. The source bench measures what is left on other nodes.

In benches/source.sp probe 0 is calibrated as in the dc bench (eight VCAL levels from -0.1 V to 2.1 V, graded holds, the cubic and r(V) of kaosa::calibrate). It then tracks its node at 2.0, 1.7, 1.3, 0.9, 0.5 and 0.1 V, each held 12 cycles, and each level is rebuilt from its last two readings. The node is driven through 0.2, 2 or 20 kohm onto 100 fF or 30 fF. The six cases are six transients of one deck, each with its own calibration, and the post prints each case's worst error and the worst of all as source_error_mv. A project row in studies/source.toml holds it to the specification's 10 mV at typical. The bench costs about 38 CPU minutes, so `make studies` runs it and CI does not.

| Error at the input, mV (source bench, signoff sim, typical, schematic) | 2.0 V | 1.7 V | 1.3 V | 0.9 V | 0.5 V | 0.1 V | Worst |
|---|---|---|---|---|---|---|---|
| 200 ohm on 100 fF | -0.42 | -2.13 | +2.16 | +2.76 | +1.07 | +2.14 | +2.76 |
| 2 kohm on 100 fF | -0.96 | -2.54 | +0.94 | +1.05 | -0.97 | -1.00 | -2.54 |
| 20 kohm on 100 fF | +1.25 | +1.34 | +3.62 | +3.74 | +1.54 | +2.05 | +3.74 |
| 200 ohm on 30 fF | -1.21 | -2.94 | +0.94 | +1.12 | -0.23 | +0.00 | -2.94 |
| 2 kohm on 30 fF | -4.82 | -7.70 | -5.51 | -7.90 | -12.53 | -14.84 | -14.84 |
| 20 kohm on 30 fF | -4.83 | -8.07 | -7.01 | -9.73 | -14.79 | -18.64 | -18.64 |

A positive error means that the node reads high. source_error_mv is 18.64 mV, so the row is not met. Every node of 100 fF reads within 3.8 mV whatever its driver, and so does a 30 fF node behind 200 ohm. A 30 fF node behind 2 or 20 kohm reads low, by more as the level falls, because at low levels M1 cuts off later in its gate's fall, when more of its charge has gone into the node. The shape shared by every row (negative at 1.7 V, positive at 0.9 to 1.3 V) is the cubic's own residual. The datasheet should give this table and state that the calibrated DC error holds within 10 mV for nodes of 100 fF or more, and for smaller nodes only when they are driven through a few hundred ohms.

The mechanism shows in the node itself. In a scratch copy of the bench that also saved the node and HOLD1 (present cells, two of the nodes, same errors as the bench), the node sitting at 0.1 V fell by 10 mV behind 200 ohm on 100 fF and by 77 mV behind 20 kohm on 30 fF while M1's gate fell, and HOLD1 stayed connected to it until M1 cut off. After the lift HOLD1 held 332.3 mV on the first node and 312.5 mV on the second, 19.8 mV apart. A small node behind a weak driver cannot replace that charge within the gate's fall of about 40 ps, so part of its dip is held with the sample.

We made three attempts in scratch copies of the core, the first two with bottom-plate sampling, in which C1's bottom-plate switch opens before M1. Each run calibrated probe 0 as the bench does and tracked three of the six nodes (source bench, signoff sim, typical, schematic).

1. A second pull-down in series with LIFT's, next to C1 and gated by a light copy of phase 1 (PHI1E, one inverter from PHI1X), opened the bottom plate 115 ps before M1's gate began to fall. The worst errors were +5.48 mV on 200 ohm and 100 fF, -12.09 mV on 2 kohm and 30 fF and -23.74 mV on 20 kohm and 30 fF, against +2.76, -14.84 and -18.64 mV without it. HOLD1 still fell by 0.38 V as M1 opened, with the floating LIFT falling 0.25 V beside it, so LIFT's own junctions and overlaps are about half of C1 and the bottom plate does not isolate C1's charge. The floating bottom plate also leaves HOLD1 the side with the higher impedance, so more of M1's charge goes into the node, which is the wrong way for a weak driver. The bottom-plate switch's own charge took LIFT to -0.27 V and pulled the 20 kohm node 17 mV down before M1 opened, and that node's dip grew to 91 mV (55 mV behind 2 kohm on 30 fF).
2. The same switch gated from PHI1UB through a weak inverter, meant to open earlier with a slower edge, opened with M1 instead of before it (PHI1E crossed 0.7 V 6 ps after M1's gate began to fall). It gave +4.94 mV on 200 ohm and 100 fF and -12.68 mV on 2 kohm and 30 fF, and the 20 kohm case was not run. It therefore does not test bottom-plate sampling.
3. Without bottom-plate sampling, probe 0's calibration capacitor was reduced from 7 um to 5.5 um a side (about 64 fF), to move the matched node between 100 fF and 30 fF. The 100 fF nodes then read +6.08 mV (200 ohm) and +6.25 mV (20 kohm) at worst, about 3 to 4 mV higher at 0.1 V. The node of 20 kohm on 30 fF read -14.58 mV at 0.1 V against -18.64 mV, so the worst of these three nodes was 14.58 mV. A smaller capacitor would move the 100 fF nodes, and with them the bitline, further from zero.

At 0.1 V the six nodes spread from +2.14 mV to -18.64 mV, 20.8 mV in all. A calibration source moves every node by about the same amount (attempt 3), so none can bring all six within 10 mV at that level, and the bitline, which the probe is matched to, would lose the most. Bottom-plate sampling cannot remove the spread here either, because the sample is read as the charge of HOLD1 with the bottom plate driven, not as the charge across C1. The error is set by M1's charge against the node's own capacitance, and M1 is already of minimum size. The row stays unmet at 18.64 mV, and none of these changes is in the cells.

The source bench took 2282 CPU seconds at typical for its six transients of 186 sampling cycles, 1116 in all, measured while the machine ran seven other simulations. The dc bench took 1512 CPU seconds for its 732 cycles in the same conditions (user and system time of signoff sim, dc_error_mv 3.00 mV), so the source bench costs about 1.5 dc benches. Each case repeats the calibration, which is 112 of its 186 cycles. Calibrating once and tracking the other five nodes from a short preset would take the bench to about 590 cycles.

## Shared supplies

The supply bench (benches/supply.sp) puts two copies of the die behind package and grid impedance and feeds both from the same board supplies. Every supply pad is reached through 2.5 mm of 25 um gold bond wire, taken as 2.5 nH and 0.15 ohm (the usual 1 nH/mm, and the resistivity of gold). A met5 trunk of 20 by 400 um (0.6 ohm) reaches the macro and splits into a ROM branch and a sampler branch of met4, 10 by 200 um (0.94 ohm each), at the sheet resistances of the kit's Magic technology file (29 and 47 mohm/sq). VDDH feeds the sampler alone. The ROM rows carry eight sky130_fd_sc_hd__decap_12 cells (about 57 fF each), and the core has no decoupling of its own. A 100 ohm resistor across each bond wire damps its ringing above about 6 GHz, where trap integration otherwise stalls on the ROM's clock edges.

In both dies probe 0 samples a quiet node held at 1.0 V from the board through 1 kohm on 100 fF. One die reads rows 0 and 1 in turn, and the other has its ROM clock held low. The post takes the difference of the two dies' IOUT readings over 100 samples (one rebuilt ROM period), refers it to the input through the slope of a 0.1 V step applied in cycle 120, and inverts the charge-sharing recursion with r from the same step. The figure is the peak and the rms of that error, as held and as rebuilt, and the row supply_error in studies/supply.toml holds the rebuilt peak to 5 mV at typical. The bench costs about 54 CPU minutes, so `make studies` runs it and CI does not.

The row is not met. At typical the rebuilt error is 31.8 mV peak and 6.47 mV rms, and the held error 17.7 mV peak and 3.60 mV rms, with a slope of -6.80 mV of IOUT a volt and r of 0.582 (supply bench, signoff sim, schematic, 54 CPU minutes). All 121 ROM reads checked in the record gave the right DOUT (supply_rom_errors = 0). Over the record the sampler's VSS moves by 79 mV peak to peak, VDDH by 67 mV and VDD by 45 mV, and the idle die's own VSS moves by about 60 mV, so most of the bounce comes from the sampler's own switching and cancels between the dies.

The error does not come from the sampling instant. The worst samples are those read 0.25 to 2 ns after the ROM clock rises (17.7 mV held at 0.75 ns, -10.9 mV at 1.25 ns), and a smaller group follows the falling clock (6.4 mV at 5.25 ns). In a 60 ns and a 150 ns piece of the same deck (scratch, typical, schematic) the reading die's IOUT leaves the idle die's by up to 124 uV in the 2 ns after each rising ROM clock, by 70 uV after the falling clock and by 24 uV after the address change, and comes back within 9 uV of it 2.5 ns after each edge. In the same 2 ns the sampler's VSS moves 12 mV against VDDH. HOLD2, M4's source and the output mirror's input all move by 7 to 11 mV against VDDH at that instant, so M4 converts the bounce of VSS against VDDH at the read instant as if it were input. The charge-sharing inverse then multiplies the error by up to 2.4.

We tried four mends on the 150 ns piece, whose reads fall 1.05 to 2.15 ns after the rising ROM clock, where the present circuit gives a worst IOUT difference of 76 uV. None is kept:
- Decoupling in the core, 9.2 pF of cap_mim_m3_1 from VDDH to VSS and eight decap_12 cells on VDD, halved the bounce of the sampler's VSS (65 to 32 mV peak to peak) but raised the worst IOUT difference to 147 uV. The capacitor rings with the VDDH bond wire near 1 GHz and spreads the disturbance over the reads.
- C2 taken to VDDH in place of VSS left the worst IOUT difference at 75 uV. HOLD2 then followed VDDH only in part, because M2's junction and M4's gate tie much of its capacitance elsewhere.
- A separate sampler branch, with its own bond wire and trunk for VDD and VSS and joined to the ROM's branch through 1.88 ohm of grid, gave 36 uV, about 5 mV at the input as held.
- The separate branch with the 9.2 pF decoupling behind 16 ohm of local interconnect, which damps the ring, gave 47.5 uV.

The separate sampler branch is the only mend that helps, and it is a matter of the pad ring and the bench rather than of kaosa_core. Still, half of the error is left, and the inverse takes 5 mV held past the 5 mV row. The remaining path is the bounce of VSS against VDDH across M4's gate and source at the read instant. Candidates that we have not run are a converter whose gate and source capacitances and whose mirrors all refer to VDDH, and more bond wires on the sampler's own VSS branch.

## Open items

- The whole run takes 884 sampling cycles and cost about 90 CPU minutes in the clean-clone CI of 3ec6226, against 12 (see CPU time of a whole run).
- The cubic fit leaves 0.4 to 1.7 mV rms in the dc bench at 100, 20 and 10 ps maximum steps alike (see Convergence in the time step), but 5.5 to 8.0 mV in the earlier 15-level scratch sweeps of the hold section. That deck differs from the dc bench in more than its step, and the cause of its larger residual is not settled.
- The pedestal of a probe depends on its node's impedance at the instant M1 opens, so the calibration source of each probe is matched to one kind of node. A node unlike the bitline or the ROM column's SE and clock carries an offset of its own (see Calibration source).
- The lift raises the kick on the probed node as M1 closes from 11.8 mV to 17.6 mV at typical (hold bench, 120 fF behind 1 kohm). Without the lift the kick is already above a few millivolts. Every ROM read of the whole runs is still correct.
- hold, beat and isolate had no rows in the CI run of 2026-12-24, so signoff did not run them there. They now have project rows (hold_floor, beat_periods, isolate_ratio, isolate_current). In `signoff sim` runs at the configuration's setting every corner meets them except for the isolate rows: r changes by 0.0043, 0.0061 and 0.0094 and the settled current by 5.8, 7.5 and 9.4 uV at typical, slow_cold and fast_hot, against 0.005 and 2 uV.
