Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
Each finding below was worked as a concrete case. The table gives the failing
case, its severity, the fix in the design and the test or run that covers it.
A finding marked *not yet covered* waits for a part that is not built, and
stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The tracking load is 4.3 fF at typical and 5.2 fF at slow_cold, which
       is over 5% of a bitline under 105 fF.
     - high
     - M1, M2 and M3 share one C1 diffusion, C1 is the 1 x 1 um MIM, and the
       probe sits against its node. The bitline is a 256-row column with its
       neighbours, computed at 114 fF (typical) and 131 fF (slow_cold) in
       doc/rom_column.md, so C1 stays a single MIM.
     - load bench, row added_cap_bitline, every corner (schematic). The
       extracted core and bitline are not yet covered.
   * - R2
     - Levels held six cycles still lag by r^6 of their step, all with one
       sign on an up sweep.
     - high
     - r(V) is fitted over the whole sweep with every level's settled
       current, and a level whose settled value moves by 1 mV or more when r
       moves by two standard errors is refused.
     - tests/tcl/calibrate.test (up and down sweeps within 1 mV, short hold
       refused), dc bench.
   * - R3
     - A cubic over 0.1 to 2.0 V clamps the sample before each rising edge of
       SE and CLK and leaves the first high sample 130 mV off.
     - high
     - VCAL sweeps -0.1 to 2.1 V (see S4) and a current outside the span
       is refused. Currents up to 5 mV past an end of the span are inverted
       on the cubic itself, because the fit's residual puts a node held at
       an end there.
     - tests/tcl/reconstruct.test (square wave, out-of-span current
       refused), whole bench at every corner and mismatch sample.
   * - R4
     - The sampling instant and the track lag move with the level, 13 to
       17 mV rms on a bitline falling at 2 mV/ps.
     - high
     - A local driver makes M1's gate fall fast, samples are compared on the
       rebuilt ROM clock's axis, and the cells keep the bitline slope under
       1 mV/ps (0.78 mV/ps worst, at fast_hot).
     - whole bench. The probe bench of effective delay against level is not
       yet covered.
   * - R5
     - r moves by about 0.02 over the input range, so one mid-range r
       leaves about 10 mV on steep samples.
     - medium
     - Calibration measures r at every level and reconstruction
       interpolates it.
     - tests/tcl/reconstruct.test (steep edge with r against level), the
       calibration record printed by the whole and dc benches. The model
       agreement row is not yet covered.
   * - R6
     - At fast_hot a diode sized for slow_cold pushes M4 into triode, and
       the saturation curve has no row.
     - medium
     - The select mirror diode is W/L 40 and ISUM sits near 0.95 V. The
       project adds its own saturation row.
     - sat bench, row saturation_margin at slow_cold and fast_hot.
   * - R7
     - With CAL, PSEL = 0 and TEN set, a global CALM puts the clock probe
       into calibration and BEAT gives a false edge.
     - medium
     - CALM is one bit a probe, set only on the selected probe.
     - logic bench (TEN held through a calibration), planted fault
       tests/faults/ctrl_calm_global.patch, beat periods in function_failures.
   * - R8
     - A control change reaches the 5 V gates during a track phase and ties
       VCAL to the bitline.
     - medium
     - RUN, SEL and CALM are held in 5 V latches that are open only while
       phase 1 is low, and the register takes the falling edge of CLKS, so
       its changes arrive while those latches are open.
     - whole bench. The core bench that toggles the controls at every offset
       is not yet covered.
   * - R9
     - A run that ends early, or whose reconstruction refuses its data,
       prints zero failures from zero checks.
     - medium
     - The project's own row holds whole.function_checks to the full count
       of the run (800 since the run was shortened to 784 cycles), and a
       refused probe counts as a failure.
     - row function_checks_full.
   * - R10
     - The whole run takes 10 to 15 minutes, and corners, mismatch and
       faults on it would take 30 to 75 minutes on 8 cores.
     - medium
     - Five mismatch samples, faults on the short load and logic benches,
       and the cost per cycle printed by the whole bench.
     - CI wall time printed by .ci/run, whole.cpu_s_per_cycle.
   * - S1
     - An idle probe whose C1 has leaked to 0 V first closes M1 just before
       SE on a bitline held high, which kicks it down by about 50 mV, and no
       bench reads a 1 while a probe runs.
     - high
     - Each calibration ends with ten cycles at VCAL = VDD, so C1 starts at
       the bitline's level. The whole run reads alternating data for ten
       cycles after each bitline probe first closes, and the bitline probe's
       first closing is placed about 150 ps before SE of a read of 1 (the
       reference probe's is not held to a phase). Every read counts in
       function_failures.
     - whole bench (dout_errors).
   * - S2
     - Rows that the specification sets on the extracted layout
       (bitline_error_typical, sense_enable_rise_excess, dc_error,
       added_cap_*) are judged on the schematic, where drawn wiring of 1 fF
       on C1 could hide a 5% miss.
     - high
     - These rows stay open until the core and bitline are drawn and
       extracted, and the whole and load benches then take the extracted
       netlists.
     - not yet covered: core_layout and bitline_layout in signoff/pending.
   * - S3
     - M3 opens onto the stiff VCAL line and M1 onto the probed node, so
       their channel charge splits differently and calibration removes the
       wrong pedestal (8.6 mV DC error at typical and 15.9 mV at fast_hot,
       growing towards 0 V). SE and the ROM clock, small nodes driven by
       gates, read 5 to 12 mV low against a bitline-like calibration.
     - high
     - Each probe takes VCAL through 2 kohm on its own MIM, 100 fF for the
       bitline probes and 45 fF for the SE and clock probes, and the lift
       of C1 is timed from the same edge in tracking and calibration.
     - dc bench at every corner (row dc_error), whole bench (SE and clock
       probes within the calibrated span).
   * - S4
     - SE and the ROM clock dip below ground just before they rise, through
       the Miller coupling of their drivers: SE by 41 mV at typical, 105 mV
       at slow_cold and 52 mV in mismatch sample 4, CLKI by 43 to 59 mV
       (whole bench, schematic). The probe samples the dip, and a
       calibration from 0 V refused those samples of the SE probe at
       slow_cold and in mismatch sample 4.
     - high
     - The eight calibration levels run evenly from -0.1 V to 2.1 V, so the
       dip lies inside the calibrated span. The saturation row is taken over
       the same levels.
     - whole bench at every corner and mismatch sample (function,
       function_checks_full), sat bench.
   * - L1
     - The pedestal of M1 and M3 takes HOLD1 below ground at 0 V input, and
       M2's own opening takes HOLD2 lower. Switches at 0 V then conduct from
       the hold node's side and the transfer bends (6.5 mV rms cubic
       residual).
     - high
     - The bottom plate of C1 is lifted to 0.3 VDD once M1 or M3 opens and
       pulled to VSS while the probe tracks. M1 and M3 stay exact replicas.
       HOLD1 still dips below ground for about 0.2 ns after M1 opens.
     - hold bench at every corner, project row hold_floor, and the dc bench,
       whose cubic residual is 1.49 to 1.55 mV rms at typical. The edge dip
       is not covered.
   * - L2
     - The last reading of each level is taken in the next track phase,
       after the next level has reached C1.
     - high
     - Each sample is read 0.25 ns after CLKS rises, late in its own
       transfer phase and before the next track phase.
     - dc bench. The check that every level's last step lies within 2 uV of
       its geometric curve is not built yet.
   * - L3
     - The decks ran at reltol 1e-3, where held levels alternate by
       +-0.1 mV of IOUT from cycle to cycle.
     - high
     - The configuration sets trap integration at reltol 1e-4 with trtol 1,
       and every deck, the whole deck included, runs at it.
     - the convergence check in doc/design_notes.md. The setting agrees with
       the tight reference within 0.66 mV at typical. fast_hot has no
       converged reference yet, so the finding is not yet covered there.
   * - L4
     - A running, deselected probe empties its M4 source node into ISUM, and
       selecting a probe kicks its HOLD2 by 0.6 V.
     - high
     - Every running probe's M4 drain is steered to ISUM or to its own
       replica of the select mirror's diode, make-before-break, and M5
       follows RUN.
     - isolate bench, project rows isolate_ratio and isolate_current, both
       open in signoff/pending.
   * - L5
     - The beat comparator loads and kicks the clock probe's C2, so that
       probe's r is 0.62 to 0.68 and its residual 11.2 mV rms.
     - medium
     - BEAT is a kit flip-flop on the ROM clock node clocked at the sampling
       instant, and nothing loads C2.
     - beat bench at every corner, project row beat_periods, and the dc
       bench, where the clock probe's r is within 0.005 of the others.
   * - L6
     - The dc bench gives VCAL no preset at VDD between probes, and the leak
       bench never holds a sample taken at 0 V.
     - medium
     - VCAL is preset at VDD before each sweep and held there during the
       test levels, as in the whole run.
     - dc bench. The leak transient is not built yet.
   * - L7
     - One whole run costs 47 CPU minutes and CI 55 minutes before the core
       is extracted.
     - high
     - r(V) is fitted over the whole sweep, so levels are held 9 cycles, and
       the selection preset is 4 cycles. The run is 784 cycles.
     - whole.cpu_s_per_cycle and the CI wall time. At the configuration's
       setting with KLU the run costs 3.8 CPU seconds a cycle, about 50 CPU
       minutes against 20, so it is not yet covered.
   * - C1
     - One whole run costs 3.8 CPU seconds a cycle over 784 cycles, about 50
       CPU minutes, and CI runs eight. A machine with two cores would need
       about four hours for CI.
     - high
     - Levels held 10 to 20 cycles with r fitted over the whole sweep, no
       wait for probe 0's phase. The profile in doc/design_notes.md shows
       that the time points at the switching edges set the cost, and no
       measured lever gives more than a third of it.
     - whole.cpu_s_per_cycle and the CPU and wall time that .ci/run prints.
       Not yet covered: the run is over its 12 CPU minutes (cpu_budget in
       signoff/pending).
   * - C2
     - No figure includes readout noise. The 50 ohm termination alone gives
       45 uV of kT/C noise a reading, and the calibration refused 5 uV on
       9-cycle holds.
     - high
     - The noise bench gives 59.4 uV a reading at typical. The whole post
       adds that noise over 64 scope averages, seeded, to every reading, and
       the holds are graded so that the calibration accepts it.
     - noise bench; whole.bitline_noisy_mv, project row bitline_noisy;
       calibrate-4.1 and calibrate-4.2 in tests/tcl/calibrate.test.
   * - C3
     - At fast_hot with VDD 1.62 V and VDDH 5.5 V the hold floor falls to
       51.7 mV, since VLIFT followed VDD. The control shifters were sized
       against 4.5 V only.
     - high
     - VLIFT is 0.111 VDDH. The shifters' input NMOS are W 4.
     - project rows hold_floor_low_core (fast_hot, VDD 1.62 V),
       saturation_margin_low_rail (fast_hot, VDDH 4.5 V), control_levels and
       control_slack (ctrl bench, slow_cold, 1.62 V against 5.5 V).
   * - C4
     - A probe enabled with CAL low closes C1 from near 0 V onto the floating
       precharged bitline ahead of SE, and no run measured the sense margin.
     - medium
     - The register holds CALM for three cycles after a probe is selected
       with CAL low or leaves calibration, with VCAL at the precharge level.
       doc/kaosa_ctrl.md and the README give the enable sequence.
     - enable bench at slow_cold, project rows enable_sense_margin and
       enable_dout_errors; the planted fault
       tests/faults/ctrl_preset_unused.patch fails the margin row; the logic
       bench checks the preset.
   * - C5
     - Ideal supplies and ground shared by the ROM and the sampler hide a
       ROM-synchronous error, which no DC calibration removes.
     - medium
     - None kept. Of four mends, decoupling in the core, C2 to VDDH, a
       separate sampler supply branch and that branch with damped
       decoupling, only the separate branch helps, and it leaves about
       5 mV as held. The bounce of VSS against VDDH at the read instant
       enters through M4.
     - supply bench at typical, project row supply_error in
       studies/supply.toml, outside CI for its CPU time. Not yet covered:
       31.8 mV peak against 5 mV (supply_error in signoff/pending). The
       whole bench with package impedance was not run.
   * - C6
     - The convergence check never varied the maximum time step, and
       fast_hot had no converged reference.
     - medium
     - The dc and isolate benches ran at 100, 20 and 10 ps at typical and
       fast_hot. The readings differ by 1.0 to 1.4 mV at the input without
       a trend, so the step is kept and the tolerance is the next lever.
     - make convergence (studies/convergence.toml) and its table in
       doc/design_notes.md. Not yet covered: no step passes 1 mV
       (convergence_check in signoff/pending), and the isolate rows stay
       open at every step.
   * - C7
     - The pedestal of M1 depends on the probed node's impedance, and each
       probe's calibration source is matched to one kind of node.
     - medium
     - Measured and stated for the datasheet. Bottom-plate sampling and a
       smaller calibration capacitor were tried and not kept, since the six
       nodes spread by 20.8 mV at 0.1 V and a source moves them all alike.
     - source bench at typical, project row source_error in
       studies/source.toml, outside CI for its CPU time. Not yet covered:
       18.6 mV on 30 fF behind 20 kohm against 10 mV (source_error in
       signoff/pending). Every 100 fF node is within 3.8 mV.
