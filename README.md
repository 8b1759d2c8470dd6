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

Every figure below is from the schematic (no layout is drawn yet). The table comes from one `make check` run in a clean clone on 2026-12-24 (`signoff run signoff/kaosa.toml`, benches named in the second column), except the hold, beat and isolate rows, which come from `signoff sim` runs of those benches at each corner on the same circuit. No figure comes from the extracted layout or the model, which are not built. The full list of what is open is signoff/pending, which CI prints.

| Row | Bench | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|
| added capacitance, bitline | load | 5% | 3.89% | 4.17% | 3.70% | met (schematic) |
| added capacitance, SE | load | 12 fF | 4.45 fF | 5.31 fF | 3.77 fF | met (schematic) |
| added capacitance, ROM clock | load | 12 fF | 6.31 fF | 8.27 fF | 6.27 fF | met (schematic) |
| leakage into a probed node | leak | 1 nA | | | 0.135 nA | met (DC sweep; the transient is open) |
| rail power, one probe at 0.1 V | power | 15 mW | 4.92 mW | | | met |
| saturation margin, M4 and select mirror | sat | 100 mV min | | 755 mV | 687 mV | met (project row) |
| control register bench, reset test | logic | 0 | 0 of 8453, 0 unknown | | | met |
| gm spread, sigma of 20 samples | gm | 3% | 0.77% | | | stretch, met |
| calibrated DC error | dc | 10 mV | 8.57 mV | 3.74 mV | 15.9 mV | open at fast_hot |
| hold nodes above ground, 0 V input | hold | 50 mV min | 150 mV | 177 mV | 114 mV | met (project row) |
| beat periods without one BEAT | beat | 0 | 0 of 2 | 0 of 2 | 0 of 2 | met (project row) |
| r, clock probe running against idle | isolate | 0.005 | 0.0043 | 0.0061 | 0.0094 | open (project row) |
| settled IOUT, clock probe running against idle | isolate | 2 uV | 5.8 uV | 7.5 uV | 9.4 uV | open (project row) |
| whole circuit, function failures | whole | 0 | 4 | 4 | 4 | open |
| bitline error, SE rise excess | whole | 15 or 30 mV, 300 ps | not measured | not measured | not measured | open |

The dc bench runs at trap integration with reltol 1e-4 and trtol 1, the setting that the convergence check in doc/design_notes.md accepts at typical. The whole deck runs at reltol 1e-3, because reltol 1e-4 costs about 90 CPU minutes a run. At reltol 1e-3 the readings scatter so much that every probe's calibration is refused at 2.1 V at every corner and in every mismatch sample, so no waveform is rebuilt in CI. All 791 ROM reads are correct and every beat period holds one BEAT in every whole run. One whole run at typical at reltol 1e-4, outside CI, accepted every calibration and gave 2 function failures, the SE and clock probes, whose nodes at 0 V read 5.4 and 8.1 mV below the calibrated span (scratch run, schematic, 82 CPU minutes). The CI run took 4478 s of wall time on 8 cores, with the whole run at 3.97 CPU seconds a cycle over 784 cycles.

## Use

On a fresh machine, from the project's root:

    make demo     # rebuilds BL and SE at the typical corner, writes doc/rebuilt_typical.png
    make check    # the tests, then signoff run on every configuration in signoff/

`make check` is the test command, and CI runs it through `.ci/run`. It needs the sign-off command `signoff`, which is installed on these machines, with ngspice 45, Icarus Verilog 13, tclsh 8.6 with tcllib, and the sky130A kit under PDK_ROOT. The last line of `signoff run` is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in signoff/pending, with its reason. `make demo` also needs gnuplot (Debian's gnuplot-nox). At present the whole deck refuses every calibration at its reltol of 1e-3 (see Results), so `make demo` stops without a plot.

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
