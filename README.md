# KAOSA

KAOSA is an in-situ waveform sampler macro for SKY130 memory chips. Four probes sit on a 1.8 V NOR ROM read path (bitline, reference bitline, sense enable and ROM clock) and share one current output into a 50 ohm termination at a bench oscilloscope. The ROM runs from a 10 ns clock and the sampler from a 10.1 ns clock, so each sample falls 100 ps later in the ROM period and 100 cycles rebuild one period in equivalent time. The sampler runs on a 5 V rail of g5v0d10v5 devices, so it can pass full-swing 1.8 V nodes. Calibration and reconstruction are written in Tcl.

```
 A[2:0] ---> +-------------+ BL, BLREF, SE, CLKI +-------------+ IOUT
 CLK ------> | rom_column  |-------------------->| kaosa_core  |------> 50 ohm, 2 pF off chip
             +-------------+                     |  4 probes   |
                 | DOUT            CLKS -------->|  phases     |-- BEAT
                                   VCAL -------->|  mirrors    |
                                                 +-------------+
                                                   ^ RUN SEL CALM
                                                   |
 PSEL PEN CAL TEN RST_N -----------------> +--------------+
                                           |  kaosa_ctrl  |
                                           +--------------+
```

A probe tracks its node on C1 during phase 1 and shares the charge with C2 in phase 2, so the hold node follows V2[n] = (1 - r) V1[n] + r V2[n-1]. A degenerated PMOS turns V2 into a current, and the select and output mirrors carry it off chip. Calibration fits a cubic to a DC sweep of VCAL through a replica switch and measures r at every level. Reconstruction inverts the cubic, then the recursion, and orders the samples in equivalent time against the rebuilt ROM clock.

## Results

Every figure below is from the schematic (no layout is drawn yet), from one `make check` run in a clean clone (`signoff run signoff/kaosa.toml`, benches named in the second column). No figure comes from the extracted layout or the model, which are not built. The full list of what is open is signoff/pending, which CI prints.

| Row | Bench | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|
| added capacitance, bitline | load | 5% | 3.88% | 4.16% | 4.00% | met (schematic) |
| added capacitance, SE | load | 12 fF | 4.47 fF | 5.31 fF | 4.52 fF | met (schematic) |
| added capacitance, ROM clock | load | 12 fF | 4.46 fF | 5.31 fF | 4.46 fF | met (schematic) |
| leakage into a probed node | leak | 1 nA | | | 0.135 nA | met |
| rail power, one probe at 0.1 V | power | 15 mW | 5.32 mW | | | met |
| saturation margin, M4 and select mirror | sat | 100 mV min | | 469 mV | 474 mV | met (project row) |
| control register bench, reset test | logic | 0 | 0 of 8453, 0 unknown | | | met |
| gm spread, sigma of 20 samples | gm | 3% | 2.30% | | | stretch, met |
| calibrated DC error | dc | 10 mV | 39.7 mV | refused | refused | open |
| whole circuit, function failures | whole | 0 | 3 | 3 | 9 | open |
| bitline error, SE rise excess | whole | 15 or 30 mV, 300 ps | not measured | not measured | not measured | open |

In the whole run every one of the 1058 ROM reads is correct at all three corners and in the five mismatch samples, including the ten alternating reads after each bitline probe first closes, and every beat period holds one BEAT at typical and slow_cold. The probes' calibrations are mostly refused in the whole circuit (r up to 0.82 at some levels, and currents just past the span from nodes at 0 V), so at the three corners no waveform is rebuilt yet. In mismatch sample 3 at typical, where only the SE probe was refused, the rebuilt bitline came within 7.15 mV rms of its node and the reference bitline within 7.43 mV rms, and the rebuilt ROM clock's falling edge within 16 ps of the node's (whole bench, schematic, not a row's figure). The whole run costs about 2.7 CPU seconds a sampling cycle over 1048 cycles, and that `make check` took 3288 s of wall time on 8 cores.

## Use

On a fresh machine, from the project's root:

    make demo     # rebuilds BL and SE at the typical corner, writes doc/rebuilt_typical.png
    make check    # the tests, then signoff run on every configuration in signoff/

`make check` is the test command, and CI runs it through `.ci/run`. It needs the sign-off command `signoff`, which is installed on these machines, with ngspice 45, Icarus Verilog 13, tclsh 8.6 with tcllib, and the sky130A kit under PDK_ROOT. The last line of `signoff run` is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in signoff/pending, with its reason. `make demo` also needs gnuplot (Debian's gnuplot-nox).

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block |
| rtl/ | kaosa_ctrl.sv, the control register |
| tcl/ | calibration, reconstruction and measurement (package kaosa) |
| benches/ | ngspice decks and their Tcl posts; whole.sp and dc.sp are generated by benches/*/generate.tcl |
| signoff/ | kaosa.toml, the locked limits and the pending list |
| tests/ | tcltest files, sweep cases and the planted faults |
| doc/ | design notes, review table, block notes |

## Documents

- doc/design_notes.md: the sampler core, the probe's load and the design failures met so far.
- doc/design_review.rst: the review findings with their fixes and the runs that cover them.
- doc/rom_column.md, doc/kaosa_ctrl.md, doc/calibration.md: notes on the ROM column, the control register and the Tcl code.

The technique follows R. Ho, B. Amrutur, K. Mai, B. Wilburn, T. Mori and M. Horowitz, "Applications of On-Chip Samplers for Test and Measurement of Integrated Circuits" (section "Sampling circuit").
