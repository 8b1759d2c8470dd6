# Calibration and reconstruction

The probe's output current is a monotonic function of the level held on C2. We calibrate that function per probe and corner with a DC sweep of VCAL through the replica switch M3, and we rebuild the sampled node by inverting the function, then the charge-sharing recursion, and then ordering the samples in equivalent time. All of it is plain Tcl 8.6 in tcl/, loaded with `package require kaosa` once tcl/ is on `auto_path`. It uses math::linearalgebra from tcllib for the least-squares fit.

The code makes no assumption about the sign or the unit of the current. A falling or a rising transfer works, at the select mirror or at IOUT.

## Settling over the sweep

While VCAL is held at a level V, each transfer moves the hold node by the ratio r towards the level,

    V2[k] - V = r (V2[k-1] - V)

with r taken at the mean of V2[k] and V2[k-1], as reconstruction takes it. r is a smooth function of level, so we fit one r(V) to the whole sweep rather than one r to each level. The fit is a least-squares fit of every reading in use at once. Its parameters are the settled current and the first deviation of each level, and the coefficients of r(V) = a0 + a1 V + a2 V^2. Within a level the readings follow the cubic's shape through the level's own settled current, so the cubic's residual never enters the settling. The first `-drop` readings after each change (2 by default) never enter the fit.

The fit is a Gauss-Newton iteration with the step halved while it does not lower the sum of squares. It starts from one r pooled over the sweep from successive differences of the readings, which settle by r whatever the settled value. The cubic is refitted to the settled currents after each of three passes. Because every level contributes to the same few coefficients of r(V), five or six readings a level after the drop give r and every settled current, where fitting each level alone needed about twelve.

A level takes part in r(V) when its first reading in use lies at least the floor (2 mV by default) from its settled value. With three or more such levels r(V) is quadratic, with two it is linear and with one it is a constant. The quadratic term is kept only when it is at least two standard errors from zero, since an unneeded term doubles the error of r at the ends of the span. The standard errors come from the fit's covariance, scaled by the rms residual of the readings.

A level whose step is too small to settle measurably still takes r from r(V). An up sweep that starts at 0 V from 0 V therefore gets r at 0 V from the levels above it.

## Cubic and its inverse

A cubic I(V) = c0 + c1 V + c2 V^2 + c3 V^3 is fitted by least squares to the settled pairs over the whole span. The fit residual is reported in volts, each current residual divided by the local slope, as an rms over the levels.

`kaosa::level` inverts the cubic by a bracketed Newton step, which is exact to far better than 1 uV. A node held exactly at an end level (SE and CLK at 0 V) gives currents on both sides of the fitted end by the fit residual. Currents up to 5 mV beyond either end are therefore inverted on the cubic itself, never clamped. Anything further out is refused, since a clamp there would bias the next sample by r/(1 - r) of the clamp.

## Refusals

A refused calibration or reconstruction is a Tcl error whose message begins with `calibration refused:` or `reconstruction refused:`. Measurements refuse with `measure refused:`.

| Rule | Limit |
|---|---|
| Levels | 8 or more |
| Span | reaches down to 0 V and up to 2.1 V, each within 5 mV; the benches sweep -0.1 to 2.1 V, so that a node that dips below ground before it rises stays inside the span |
| Readings per level | 4 or more, and at least `-drop` + 2 |
| Hold | at least 3 readings after the drop, and a settling bound under 1 mV at every level |
| Settled currents | strictly monotonic in V |
| Fitted cubic | monotonic over the span and its 5 mV margins |
| Entries | finite numbers only, no level without readings, no level applied twice (1 uV) |
| Settling | at least one level settles by the floor, a pooled r and r(V) over the span between 0 and 1, and coefficients of r(V) that the sweep separates from the settled currents |
| Reconstruction | a current beyond the cubic's value 5 mV outside the span |

The hold rule is exact as follows. Each level needs three readings after the drop, because its settled current and first deviation take up two. Its settling bound is the shift of its settled value, in V, when r is moved by two standard errors of r(V) at the level and the level's settled current and first deviation are refitted with the rest held. It is computed from the fit's Jacobian over that level's readings, and it is stored in `lag_mv`. A level whose bound is 1 mV or more is refused as held too short, with the readings it had, the bound and r with its two standard errors.

The bound grows with the settling left at the last reading and with the noise of the readings. With noise-free readings it is zero to rounding, so any hold with three readings after the drop passes. With readout noise of 3e-4 of the current on 0.3 V steps, five readings after the drop are refused and seven mostly pass (see Tests). `-from` is still accepted and checked, but it is no longer needed, because the first deviation of every level is fitted.

We checked the rule on circuit readings from one dc bench run at typical (`signoff sim signoff/kaosa.toml dc --corner typical`, schematic, 14-cycle holds and 24 on the clock probe). With every reading all four probes calibrate, with a worst settling bound of 0.51 mV and readings within 0.13 to 0.56 mV rms of the fit, and the run's dc_error_mv is 40.458 (probe 3 at 0.5 V). Short holds were emulated by keeping the first seven readings of each level. Probe 0 then passes with a worst bound of 0.60 mV, and its six test errors move by 0.29 mV at most. Probes 1 to 3 are refused at 2.1 V, with bounds of 4.5 to 5.8 mV, because the dc bench steps them into 2.1 V from the previous probe's last test level rather than from VDD. They also exceed 1 mV at 0 V (1.4 to 2.4 mV).

## Reconstruction

`kaosa::unshare` takes one current per sampling cycle and returns V1 for each,

    V1[n] = (V2[n] - r V2[n-1]) / (1 - r)

with V2 from `kaosa::level` and r from `kaosa::ratio` at the mean of V2[n] and V2[n-1], the span over which C2's charge moved in that transfer. `kaosa::ratio` interpolates linearly in the table of r(V), which holds r on a 0.05 V grid over the span, and holds the end values beyond the end levels. The first sample has no predecessor, so the result has one value fewer than its input, and the value for current k belongs to sampling instant k.

`kaosa::order` places value k at t = (t0 + k Ts) modulo T and sorts by t. With Ts above T the samples arrive in time order. With Ts below T (the swapped clock case) they arrive in reverse order and the sort puts them right. A time within 1e-9 of a period below the wrap is taken as 0, because rounding in k Ts would otherwise move a sample taken at the wrap to the end of the period. `kaosa::align` shifts a rebuilt wave so that the rebuilt ROM clock's single rising crossing of the given level (50%) is at t = 0, wrapping modulo T.

## Interface

| Command | Returns |
|---|---|
| `kaosa::read_sweep file` | the sweep list |
| `kaosa::calibrate sweep ?-from V? ?-drop N? ?-floor V?` | calibration dictionary |
| `kaosa::level cal current` | level in V |
| `kaosa::ratio cal v` | r |
| `kaosa::record cal` | one text line per level, then the residuals and r(V) with its standard errors |
| `kaosa::unshare cal currents` | V1 list, one shorter than currents |
| `kaosa::order values t0 ts period` | list of {t v} in time order |
| `kaosa::clock_crossing clockwave level period` | rising crossing time |
| `kaosa::align wave clockwave level period` | list of {t v} in time order |
| `kaosa::crossing wave level rise\|fall` | first crossing time |
| `kaosa::rise_time wave lo hi` | 10% to 90% time of the first rising edge |
| `kaosa::rms_error pairs ?-window {lo hi}? ?-count name?` | rms of measured minus reference |
| `kaosa::worst values` | value of largest magnitude, with its sign |
| `kaosa::count_mismatch expected got` | positions that differ |

| Dictionary key | Content |
|---|---|
| coef | {c0 c1 c2 c3}, current against V |
| vmin, vmax | span of the levels, V |
| imin, imax | current span of the cubic over [vmin, vmax] |
| levels | {v settled_current r} per level, by level, with r from r(V) |
| ratios | {level r}, r(V) on a 0.05 V grid over the span, by level |
| ratio_coef | {a0 a1 ?a2?}, r(V) = a0 + a1 V + a2 V^2 |
| ratio_error | standard errors of ratio_coef |
| lag_mv | {v bound} per level, the settling bound of the hold rule, mV |
| residual_mv | rms residual of the cubic over the settled levels, mV |
| reading_mv | rms residual of the readings in use, in level, mV |
| drop | readings dropped after each change |

Waves are lists of {t v} pairs with strictly increasing times. `rise_time` times the first rising edge that passes 90%, from the last 10% crossing before it. `rms_error` counts only pairs whose reference lies in the window (0.1 to 2.0 V by default) and stores the count in the variable named by `-count`.

## Sweep file

One line per level, in the order applied: the VCAL level in V, then one current reading per sampling cycle of its hold, separated by white space. Everything after `#` is a comment, and blank lines are skipped. A token that is not a finite number (a cut line, `nan`, a stray letter) or a level without readings is refused with its file name and line number.

```
# probe 0 at typical
0 1.260381e-03 1.260381e-03 1.260381e-03 1.260381e-03
0.3 1.173476e-03 1.126637e-03 1.100905e-03 1.086616e-03
```

## Tests

`tclsh tests/tcl/all.tcl` from the project root runs the tcltest files in tests/tcl/ and ends with tcltest's summary and a line `N passed, N failed`. It exits non-zero when a test fails or a test file fails to run. Tests that compute a figure print it as `figure name = value`. The hand-written inputs are in tests/cases/.

The forward model (tests/tcl/probe_model.tcl) has a falling cubic transfer, an affine pedestal, r = 0.56 + 0.01 v taken at the mean of the new and old hold levels, and one reading per cycle. A bend in r and a relative readout noise can be set. The noise is Gaussian from Tcl's own generator, seeded by the test. The transfer is an exact cubic, so the tests see the settling, the recursion and the ordering and not the fit residual of real curves.

| Test group | Case | Bound |
|---|---|---|
| calibrate-1 | settled currents, r per level, fit, inverse, up against down sweep (R2), first step unknown, a rising transfer, a level with a tiny step | 1e-6 relative, 0.0003, 1 uV, 1 mV |
| calibrate-2 | 7 levels, span to 1.8 V, span from 10 mV, four-cycle hold, seven-cycle hold with 3e-4 noise, folded transfer, garbled, NaN, Inf, duplicate, flat | refused |
| calibrate-3 | bent r(V) from seven-cycle holds, up against down sweep from seven-cycle holds (R2), ramp from nine-cycle holds with 3e-4 noise, settling bound with noise | 0.003, 1 mV, 3 mV rms, under 1 mV |
| calibrate-3 | two readings after a drop of four, readings that grow away from their level | refused |
| calibrate-3 | settling path and its sensitivities, r at the mean level, extrapolation shift | known answers |
| sweep | file round trip, non-numeric reading, empty level, NaN, cut line, 7 levels, missing file | refused where garbled |
| reconstruct-1 | ramp from 100 samples at 10.1 ns and at 9.9 ns | 1 mV rms |
| reconstruct-2 | first high sample of a 0 to 1.8 V square (R3), out-of-span currents, margins, 0 V after a down sweep | 3 mV, refused, 1 mV |
| reconstruct-3 | 300 ps edge with r interpolated and with one mid-range r (R5) | under 1 mV, over 3 mV |
| align, measure | crossings, rise time, rms, worst in both orders, mismatch, garbled input | known answers |

The figures below are from the last run of `tclsh tests/tcl/all.tcl` (model readings, no simulation). It gave 94 passed and 1 failed. The miss is reconstruct-2.4, which asks the model's currents at 0 V and 2.1 V to invert to exactly `0.000000000` and `2.100000000`. The settled currents match the model to rounding, but the 0 V end inverts to -3e-16 V and prints as `-0.000000000`.

| Figure | Value |
|---|---|
| bent r(V), worst error of r over the span, seven-cycle holds | 5e-12 |
| up against down sweep, seven-cycle holds, worst over 0.1 to 2.0 V | 1.2e-10 mV |
| ramp with 3e-4 readout noise, nine-cycle holds, seed 1 | 1.28 mV rms |
| settling bound with 3e-4 readout noise, nine-cycle holds, worst level | 0.684 mV |
| standard error of a0 with 3e-4 readout noise, nine-cycle holds | 0.0058 |
| ramp at 10.1 ns and at 9.9 ns, twelve-cycle holds | under 1e-11 mV rms |
| steep edge with r(V), worst | 2.6e-11 mV |
| steep edge with one mid-range r, worst | 19.6 mV |

Without noise the fit matches the model to rounding, because the model and the fit share the recursion with r at the mean level. The noisy cases depend on the seed. Over seeds 1 to 30 of the ramp case (the same test body in a loop outside the test files), nine-cycle holds were refused 4 times by the hold rule, and the 26 accepted ramps had a median of 1.39 mV rms and a worst of 2.90 mV rms. Seven-cycle holds were refused for all 30 seeds at 3e-4 noise. At 1e-4 noise seven-cycle holds were refused once, with a median of 0.67 mV rms and a worst of 1.93 mV rms. Most of the noisy ramp error comes from r at the ramp's 1.9 V return, where an error of 0.005 in r gives about 22 mV on one sample.
