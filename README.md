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

A probe tracks its node on C1 during phase 1 and shares the charge with C2 in phase 2, so the hold node follows V2[n] = (1 - r) V1[n] + r V2[n-1]. The bottom plate of C1 is lifted by 0.3 VDD while the probe holds, so no hold node goes below ground at 0 V input. A degenerated PMOS turns V2 into a current, which is steered into the shared select mirror while the probe is selected and into a replica diode otherwise, and the output mirror carries it off chip. BEAT is the ROM clock's level at each sampling instant, from a kit flip-flop. Each sample is read late in its own transfer phase. Calibration fits a cubic to a DC sweep of VCAL through a replica switch and fits r against level over the whole sweep. Reconstruction inverts the cubic, then the recursion, and orders the samples in equivalent time against the rebuilt ROM clock.

## Results

Every figure below is from the schematic (no layout is drawn yet). The figures come from `signoff sim` runs of the named benches on the committed circuit (2026-12-24), except the load, hold, beat and isolate figures, which come from the `make check` run of .ci/run in a clean clone of commit 97e6592, the same circuit and benches. The whole bench ran at the three corners and in the five mismatch samples at typical; the mismatch column gives the range over the samples. No figure comes from the extracted layout or the model, which are not built. The full list of what is open is signoff/pending, which CI prints.

| Row | Bench | Limit | typical | slow_cold | fast_hot | mismatch, 5 samples | Status |
|---|---|---|---|---|---|---|---|
| whole circuit, function failures | whole | 0 | 0 of 800 checks | 0 of 800 | 0 of 800 | 0 of 800 in each | met |
| bitline error, rms | whole | 15 mV (typical), 30 mV | 1.91 mV | 1.66 mV | 4.17 mV | 1.78 to 2.32 mV | met |
| SE rise time excess | whole | 300 ps | 102.4 ps | 111.3 ps | 106.9 ps | 64 to 113 ps | met |
| calibrated DC error | dc | 10 mV | 2.90 mV | 2.62 mV | 2.45 mV | | met |
| added capacitance, bitline | load | 5% | 3.89% | 4.17% | 3.70% | | met |
| added capacitance, SE | load | 12 fF | 4.45 fF | 5.31 fF | 3.77 fF | | met |
| added capacitance, ROM clock | load | 12 fF | 6.31 fF | 8.30 fF | 6.27 fF | | met |
| leakage into a probed node | leak | 1 nA | | | 0.135 nA | | met (DC sweep; the transient is open) |
| rail power, one probe at 0.1 V | power | 15 mW | 4.93 mW | | | | met |
| saturation margin, M4 and select mirror | sat | 100 mV min | | 725 mV | 640 mV | | met (project row) |
| control register bench, reset test | logic | 0 | 0 of 8453, 0 unknown | | | | met |
| gm spread, sigma of 20 samples | gm | 3% | 0.80% | | | | stretch, met |
| hold nodes above ground, 0 V input | hold | 50 mV min | 162.5 mV | 188.1 mV | 131.2 mV | | met (project row) |
| beat periods without one BEAT | beat | 0 | 0 of 2 | 0 of 2 | 0 of 2 | | met (project row) |
| r, clock probe running against idle | isolate | 0.005 | 0.0036 | 0.0027 | 0.0129 | | open (project row) |
| settled IOUT, clock probe running against idle | isolate | 2 uV | 4.6 uV | 3.9 uV | 9.3 uV | | open (project row) |

The calibration levels run from -0.1 V to 2.1 V, because SE and the ROM clock dip up to 105 mV below ground just before they rise (doc/design_notes.md), so the VCAL source must reach -0.1 V. Every deck runs at trap integration with reltol 1e-4 and trtol 1, the setting that the convergence check in doc/design_notes.md accepts at typical, with the KLU solver. The whole run costs 3.8 CPU seconds a cycle over 784 cycles alone, about 50 CPU minutes, and 5.2 to 5.5 seconds a cycle when eight runs share the 8 cores, and .ci/run in a clean clone took 4538 s (76 minutes) of wall time, over the 60 allowed (cpu_budget in signoff/pending). Every calibration is accepted. doc/rebuilt_typical.png shows the rebuilt bitline and sense enable of the whole run at typical in the table against their nodes (plotted by benches/whole/plot.tcl). .ci/run prints its own wall time.

## Use

On a fresh machine, from the project's root:

    make demo     # rebuilds BL and SE at the typical corner, writes doc/rebuilt_typical.png
    make check    # the tests, then signoff run on every configuration in signoff/

`make check` is the test command, and CI runs it through `.ci/run`. It needs the sign-off command `signoff`, which is installed on these machines, with ngspice 45, Icarus Verilog 13, tclsh 8.6 with tcllib, and the sky130A kit under PDK_ROOT. The last line of `signoff run` is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in signoff/pending, with its reason. `make demo` installs gnuplot (Debian's gnuplot-nox) if it is missing, and runs the whole bench at typical alone, about 50 CPU minutes.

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
