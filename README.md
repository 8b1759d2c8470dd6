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

A probe tracks its node on C1 during phase 1 and shares the charge with C2 in phase 2, so the hold node follows V2[n] = (1 - r) V1[n] + r V2[n-1]. The bottom plate of C1 is lifted by 0.111 VDDH while the probe holds, so no hold node goes below ground at 0 V input. A degenerated PMOS turns V2 into a current, which is steered into the shared select mirror while the probe is selected and into a replica diode otherwise, and the output mirror carries it off chip. BEAT is the ROM clock's level at each sampling instant, from a kit flip-flop. Each sample is read late in its own transfer phase. Calibration fits a cubic to a DC sweep of VCAL through a replica switch and fits r against level over the whole sweep. Reconstruction inverts the cubic, then the recursion, and orders the samples in equivalent time against the rebuilt ROM clock.

## Results

Every figure below is from the schematic (no layout is drawn yet), and no figure comes from the extracted layout or the model, which are not built. Unless a row says otherwise, the figures come from the clean-clone run of .ci/run on commit 3ec6226 (2026-12-25), which ran the whole bench at the three corners and in five mismatch samples at typical. That run failed on two items that the next commit mends: the dc bench at slow_cold passed its 30-minute limit, and the planted preset fault ran against a register compiled before its patch. The full list of what is open is signoff/pending, which CI prints.

| Row | Bench | Limit | typical | slow_cold | fast_hot | mismatch, 5 samples | Status |
|---|---|---|---|---|---|---|---|
| whole circuit, function failures | whole | 0 | 0 of 902 checks | 0 of 902 | 0 of 902 | 0 of 902 in each | met |
| bitline error, rms | whole | 15 mV (typical), 30 mV | 1.81 mV | 1.57 mV | 4.11 mV | 1.86 to 2.02 mV | met |
| bitline error with readout noise, 64 averages | whole | 15 mV (typical) | 3.64 mV | 3.38 mV | 4.76 mV | 3.47 to 3.62 mV | met (project row) |
| SE rise time excess | whole | 300 ps | 103.3 ps | 132.3 ps | 107.3 ps | 79.8 to 114.9 ps | met |
| calibrated DC error | dc | 10 mV | 3.00 mV | 2.36 mV | 2.88 mV | | met |
| added capacitance, bitline | load | 5% | 3.89% | 4.17% | 3.70% | | met |
| added capacitance, SE | load | 12 fF | 4.45 fF | 5.31 fF | 3.77 fF | | met |
| added capacitance, ROM clock | load | 12 fF | 6.31 fF | 8.31 fF | 6.27 fF | | met |
| leakage into a probed node | leak | 1 nA | | | 0.135 nA | | met (DC sweep; the transient is open) |
| rail power, one probe at 0.1 V | power | 15 mW | 5.80 mW | | | | met |
| saturation margin, M4 and select mirror | sat | 100 mV min | | 725.5 mV | 639.7 mV, 481.2 mV at VDDH 4.5 V | | met (project rows) |
| hold nodes above ground, 0 V input | hold | 50 mV min | 162.7 mV | 187.0 mV | 131.1 mV, 131.3 mV at VDD 1.62 V | | met (project rows) |
| sense margin, probes enabled from a stale hold | enable | 100 mV min | | 105.95 mV | | | met (project row) |
| DOUT errors while probes are enabled | enable | 0 | | 0 | | | met (project row) |
| control levels at VDD 1.62 V, VDDH 5.5 V | ctrl | 0 | | 0 of 80 | | | met (project row) |
| control shifter slack at that pairing | ctrl | 1000 ps min | | 6378 ps | | | met (project row) |
| control register bench, reset test | logic | 0 | 0 failures, 0 unknown | | | | met |
| gm spread, sigma of 20 samples | gm | 3% | | | | 0.74% | stretch, met |
| beat periods without one BEAT | beat | 0 | 0 of 2 | 0 of 2 | 0 of 2 | | met (project row) |
| readout noise of one reading, at the input | noise | none | 8.70 mV | 7.65 mV | 8.88 mV | | stretch |
| r, clock probe running against idle | isolate | 0.005 | 0.0058 | 0.0037 | 0.0033 | | open (project row) |
| settled IOUT, clock probe running against idle | isolate | 2 uV | 4.1 uV | 4.6 uV | 8.3 uV | | open (project row) |
| ROM-synchronous error, peak, rebuilt | supply (studies/) | 5 mV | 31.8 mV | | | | open (project row, outside CI) |
| DC error on 30 fF behind 20 kohm, worst node | source (studies/) | 10 mV | 18.6 mV | | | | open (project row, outside CI) |

The DC error at slow_cold, the supply and the source figures come from `signoff sim` runs of their benches on the same circuit (doc/design_notes.md). The isolate figures are at the deck's 20 ps step. At a 10 ps step they are 0.0059 and 4.9 uV at typical and 0.0019 and 8.4 uV at fast_hot (see Convergence in the time step in doc/design_notes.md). Against the figures before the holds were graded and the register got its preset (CI of 00b4f1a), the bitline error moved by 0.10, 0.09 and 0.06 mV and the SE rise excess by 0.9, 21.0 and 0.4 ps at typical, slow_cold and fast_hot, and the function checks went from 800 to 902 with the longer run. The rail power rose from 4.93 mW because the four lift dividers now draw from VDDH.

The calibration levels run from -0.1 V to 2.1 V, because SE and the ROM clock dip up to 105 mV below ground just before they rise (doc/design_notes.md), so the VCAL source must reach -0.1 V. Every deck runs at trap integration with reltol 1e-4 and trtol 1, with the KLU solver. The convergence check in doc/design_notes.md puts that setting within 0.66 mV of a tight reference at typical, and the maximum step of 100, 20 or 10 ps moves the dc and isolate readings by 1.0 to 1.4 mV at the input without a trend, so the tolerance and not the step sets the floor (convergence_check in signoff/pending). The whole run is 884 sampling cycles. In that CI run it cost 5.5 to 6.5 CPU seconds a cycle, about 90 CPU minutes, against the 12 that a two-core machine needs, and .ci/run took 7399 s of wall time and 912 CPU minutes (cpu_budget in signoff/pending). doc/rebuilt_typical.png shows the rebuilt bitline and sense enable of the whole run at typical against their nodes (plotted by benches/whole/plot.tcl).

### Readout noise

The noisy bitline figure adds seeded Gaussian noise to every IOUT reading of the whole run, calibration sweeps included, of the size that the noise bench gives for one reading (59.4 uV at typical) divided by the square root of the number of scope averages. The post's parameter `averages` in benches/whole/post.tcl is 64, and the row holds the figure to 15 mV at typical. A bench reading IOUT therefore needs 64 averages a reading for the calibration to accept its readings and for the bitline to be rebuilt within the specification.

### Enable sequence

To start acquisition on probe k, set VCAL to VDD, the precharge level of the bitlines, then set PSEL to k, set PEN and clear CAL in the same cycle (or clear CAL if probe k has just been calibrated). Keep VCAL at VDD for the three cycles that follow, while the register holds CALM on probe k and M3 brings C1 to VCAL. Those three readings and the next two are dropped. After a calibration sweep, VCAL must be back at VDD by the cycle in which CAL is cleared. doc/kaosa_ctrl.md gives the register's behaviour.

## Use

On a fresh machine, from the project's root:

    make demo     # rebuilds BL and SE at the typical corner, writes doc/rebuilt_typical.png
    make check    # the tests, then signoff run on every configuration in signoff/

`make check` is the test command, and CI runs it through `.ci/run`. It needs the sign-off command `signoff`, which is installed on these machines, with ngspice 45, Icarus Verilog 13, tclsh 8.6 with tcllib, and the sky130A kit under PDK_ROOT. The last line of `signoff run` is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in signoff/pending, with its reason. `make demo` installs gnuplot (Debian's gnuplot-nox), tcl and tcllib if they are missing, and runs the whole bench at typical alone, about an hour on one core, printing a line every minute while it runs. `make studies` runs the shared-supply and source-impedance benches, and `make convergence` the time-step check, none of which CI runs.

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block |
| rtl/ | kaosa_ctrl.sv, the control register |
| tcl/ | calibration, reconstruction and measurement (package kaosa) |
| benches/ | ngspice decks and their Tcl posts; whole.sp, dc.sp, sat.sp, enable.sp and source.sp are generated by benches/*/generate.tcl |
| studies/ | configurations and decks that CI does not run: time-step convergence, shared supplies, source impedance |
| signoff/ | kaosa.toml, the locked limits and the pending list |
| tests/ | tcltest files, sweep cases and the planted faults |
| doc/ | design notes, review table, block notes |

## Documents

- doc/design_notes.md: the sampler core, the simulator settings and their convergence, the run length and its CPU time, readout noise, the enable from a stale hold, supply pairings, shared supplies, the source impedance of the probed node, and the design failures met so far.
- doc/design_review.rst: the review findings with their fixes and the runs that cover them.
- doc/rom_column.md, doc/kaosa_ctrl.md, doc/calibration.md: notes on the ROM column, the control register and the Tcl code.

The technique follows R. Ho, B. Amrutur, K. Mai, B. Wilburn, T. Mori and M. Horowitz, "Applications of On-Chip Samplers for Test and Measurement of Integrated Circuits" (section "Sampling circuit").
