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
     - Each level is extrapolated with its measured r, and a hold that
       leaves r^n times the step at 1 mV or more is refused.
     - tests/tcl/calibrate.test (up and down sweeps within 1 mV, short hold
       refused), dc bench.
   * - R3
     - A cubic over 0.1 to 2.0 V clamps the sample before each rising edge of
       SE and CLK and leaves the first high sample 130 mV off.
     - high
     - VCAL sweeps 0 to 2.1 V and a current outside the span is refused.
       Currents up to 5 mV past an end of the span are inverted on the cubic
       itself, because the fit's residual puts a node held at 0 V there.
     - tests/tcl/reconstruct.test (square wave, out-of-span current refused).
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
     - The project's own row holds whole.function_checks to the full count,
       and a refused probe counts as a failure.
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
