# KAOSA design notes

## Sampler core

The core (cells/kaosa_core.spice) contains four probes, the phase generator with the per-probe 5 V gates, the select mirror, the output mirror and the beat comparator. Every device is a kit device, with junction areas and perimeters given, and every wire is a plain capacitor marked as an estimate.

### Probe

| Device | Kit device | Size | Node |
|---|---|---|---|
| M1 track switch | nfet_g5v0d10v5 | W 0.42 L 0.5 | probed node to HOLD1 |
| M3 calibration switch | nfet_g5v0d10v5 | W 0.42 L 0.5 | VCAL to HOLD1 |
| M2 transfer switch | nfet_g5v0d10v5 | W 0.42 L 0.5 | HOLD1 to HOLD2 |
| C1, C2 | cap_mim_m3_1 | 1 x 1 um | HOLD1, HOLD2 |
| M4 V-to-I | pfet_g5v0d10v5 | W 2 L 0.5, body at VDDH | gate HOLD2, drain ISUM |
| RDEG | res_high_po_0p35 | L 20 um, about 21 kohm | rail to M4 source |
| M5 disable | pfet_g5v0d10v5 | W 4 L 0.5 | VDDH to rail |

M4 was first drawn at W 4 as planned. Its gate gave r = 0.63, and at that r a hold of twelve cycles leaves r^12 of a 0.3 V step above 1 mV, which the calibration refuses. At W 2 we measured r between 0.57 and 0.62 over the span (dc bench, typical, schematic). The saturation margin Vg + |Vt| - Vd does not depend on W, and the sat bench still gives 469 mV at slow_cold and 474 mV at fast_hot.

The pedestal of M1 and M3 takes HOLD1 0.31 to 0.44 V below the input. It is removed by the calibration through the replica M3, but at 0 V input HOLD1 goes negative, the open switch conducts weakly from its 0 V side and the transfer bends. This is what limits the cubic fit (see Design failures).

### Phases and gates

kaosa_phase makes phase 1 (track) from the high half of CLKS and phase 2 (transfer) from the low half with a cross-coupled NOR pair at 1.8 V. Each feedback path has four long-channel inverters. Two cross-coupled level shifters take the phases to VDDH, where buffers drive the four probes. At typical the track phase rises 1.74 ns after CLKS rises and falls 0.74 ns after it falls, and the dead times are 0.83 ns and 0.97 ns (scratch run, schematic, typical). M1's gate falls from 4.5 V to 0.5 V in 44 ps at typical in that run.

Each probe has static level shifters for RUN, SEL and CALM, dynamic latches that pass them only while phase 1 is low, two NAND3 gates for the track and calibration phases and a NAND2 for the transfer phase, each with a local driver. In the whole circuit the control register takes the falling edge of CLKS (through a kit inverter), so its outputs change at the start of the low half, reach the latches while they are open, and first act on the next track phase.

### Mirrors and beat

The select mirror is a pair of nfet_g5v0d10v5 at W 20 L 0.5 (W/L 40), which holds ISUM between 0.88 and 0.97 V over the span. The output mirror is a PMOS cascode with a gain of 6. IOUT spans about 22 to 37 mV into 50 ohm at typical.

The beat comparator senses HOLD2 of the clock probe. Its input inverter is cascoded to keep the Miller multiplication of its overlaps off C2.

## Bitline capacitance and the probe's load

The bitline is computed in doc/rom_column.md at 114 fF (typical) and 131 fF (slow_cold) from its cell and pitch, and rom_bitline simulates at 110.9 fF and 125.1 fF. The load bench measures the probe's added capacitance while tracking as the difference between the currents into a probed bitline and its twin without a probe, under a 12 mV/ns ramp.

| Figure (load bench, schematic) | typical | slow_cold | fast_hot |
|---|---|---|---|
| probe on the bitline, share of it | 3.88% | 4.16% | 4.00% |
| probe on SE | 4.47 fF | 5.31 fF | 4.52 fF |
| probe on CLKI | 4.47 fF | 5.31 fF | 4.46 fF |

The probe's load therefore fits 5% of the bitline at slow_cold, with 0.8% to spare on the schematic (review finding R1). The drawn core's wiring on C1 is not included yet, so this stays open until the core and the bitline are extracted.

## Design failures

- The first load bench drove each node through 100 ohm alone. Trapezoidal integration rang on the source currents by several microamps, and the window averages gave 5.8 fF at typical and 4.6 fF at slow_cold. Each probed node now has a twin without a probe on the same real load, and the figure is the difference of their currents.
- Selecting a probe moves the source of its M4 by volts and kicks HOLD2 by about 0.6 V through the gate-source capacitance. The first gm bench read a probe three cycles after selecting it and gave a ratio of 29%. Each calibration now starts with ten cycles at VCAL = VDD, and the gm bench waits 18 cycles.
- M4 at W 4 gave r = 0.63, and the calibration refused 12-cycle holds (2 mV left of a 0.3 V step). M4 is now W 2 (r 0.57 to 0.62), and each level is held 14 cycles.
- The plain beat inverter on the clock probe's HOLD2 raised its r to 0.66, and to 0.69 near the inverter's threshold, through the Miller effect on its overlaps. The input stage is now cascoded and minimum size. In the whole circuit the clock probe still reached r = 0.74 near 1.2 V, and 16-cycle holds were refused, so the clock probe's levels are held 24 cycles. The comparator's load also leaves the clock probe's cubic at 11 mV rms (dc bench, typical). Moving the comparator off C2 is open.
- The dc bench first selected the next probe in the cycle whose sample was still to be read, so the last test level of each probe read the next probe. Each probe's run now ends one cycle later.
- A dummy switch driven from VDDH, which turns on after M1 or M3 opens, made the pedestal positive (+0.29 to +0.60 V) but more level dependent, and the cubic residual grew from 6.6 mV to 13.6 mV rms (scratch run, schematic, typical). It was taken out. This is the first recorded attempt on the dc_error row.
- In the whole run the upper cells must not include the listed leaf blocks, which the simulation set-up supplies. The first rom_column.spice did, and ngspice warned of each subcircuit defined twice.

The ROM column's own failures are in doc/rom_column.md, and those of the control register in doc/kaosa_ctrl.md.
- In the whole circuit (make check, schematic) the calibrations measured r of 0.67 to 0.75 at some levels, against 0.57 to 0.62 for the core alone in the dc bench, so 14-cycle holds were refused on probe 1 at typical, on probes 1 and 2 at slow_cold and on probes 0 and 1 at fast_hot. At fast_hot the 2.1 V level of probe 2 and the 0 V level in the dc bench did not settle at all (ratio just above 1). The SE and clock probes, whose nodes sit at 0 V for half the period, gave currents up to 50 uV of IOUT past the end of the calibrated span, beyond its 5 mV margin, and were refused. With no rebuilt clock no waveform is judged, so bitline_error and se_rise_excess are not measured yet. We have not yet separated how much of the scatter in r is numerical (reltol 1e-3 on IOUT) and how much is coupling from the ROM's activity into the hold nodes. In mismatch sample 3 at typical only the SE probe was refused, and the chain worked end to end: the bitline was rebuilt to 7.15 mV rms and the reference bitline to 7.43 mV rms over 100 samples each, and the rebuilt clock's fall came 16 ps early (whole bench, schematic). This is the first recorded attempt on the function rows.

## Open items

- The whole run takes 1048 sampling cycles, most of them calibration (four sweeps of eight levels), and costs about 2.5 CPU seconds a cycle with the ROM, the core, the control register and the kit buffers (about 540 MOS devices). Its corner and mismatch runs set the CI wall time.
- The benches run at ngspice's default reltol of 1e-3. IOUT sits near 30 mV, so its tolerance is about 30 uV, or about 4 mV at the input. The gm bench's nominal ratio moved from 98.5% to 101.3% between reltol 1e-3 and 1e-4 (scratch runs, schematic, typical), and reltol 1e-4 costs about three times the CPU time. The error rows carry this until it is settled.
- The first M1 closing of the reference probe is not placed near SE, which would cost up to 99 more cycles.
