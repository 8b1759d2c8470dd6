# Calibration and reconstruction

The probe's output current is a monotonic function of the level held on C2. We calibrate that function per probe and corner with a DC sweep of VCAL through the replica switch M3, and we rebuild the sampled node by inverting the function, then the charge-sharing recursion, and then ordering the samples in equivalent time. All of it is plain Tcl 8.6 in tcl/, loaded with `package require kaosa` once tcl/ is on `auto_path`. It uses math::linearalgebra from tcllib for the least-squares fit.

The code makes no assumption about the sign or the unit of the current. A falling or a rising transfer works, at the select mirror or at IOUT.

## Settling of one level

While VCAL is held, each transfer moves the hold node by the same ratio towards the level,

    V2[k] - Vs = r (V2[k-1] - Vs)

so the readings settle geometrically. For each level we fit r by least squares to the pairs of successive deviations from the settled value, e[k] = r e[k-1]. Only pairs whose earlier deviation is at least the floor (2 mV by default) enter the fit, and at least two such pairs are needed. The settled value itself needs r,

    Vs = (V[n] - r V[n-1]) / (1 - r)

so the two are iterated. The settled value is the mean of this estimate over the last three reading pairs. The first `-drop` readings after each change (2 by default) never enter either fit.

The first pass runs on the currents themselves. Curvature of the transfer biases r there by about 1%, so we use that pass only for a first cubic. The next two passes map every reading through the cubic and fit r on levels, where the settling is geometric. Each measured r is filed at the mean level of the pairs that gave it, weighted as in the fit, because that is where a level-dependent r was actually measured. The settled current of a level is extrapolated with r taken on the line through the measured ratios at the level itself.

A level whose step is too small to give r takes r from the nearest level that has one. An up sweep that starts at 0 V from 0 V therefore has no r of its own at 0 V, and its lowest measured r sits near 0.27 V. A sweep that steps into its 0 V level (a down sweep, or VCAL held high before it) measures r down to about 0.03 V.

## Cubic and its inverse

A cubic I(V) = c0 + c1 V + c2 V^2 + c3 V^3 is fitted by least squares to the settled pairs over the whole span. The fit residual is reported in volts, each current residual divided by the local slope, as an rms over the levels.

`kaosa::level` inverts the cubic by a bracketed Newton step, which is exact to far better than 1 uV. A node held exactly at an end level (SE and CLK at 0 V) gives currents on both sides of the fitted end by the fit residual. Currents up to 5 mV beyond either end are therefore inverted on the cubic itself, never clamped. Anything further out is refused, since a clamp there would bias the next sample by r/(1 - r) of the clamp.

## Refusals

A refused calibration or reconstruction is a Tcl error whose message begins with `calibration refused:` or `reconstruction refused:`. Measurements refuse with `measure refused:`.

| Rule | Limit |
|---|---|
| Levels | 8 or more |
| Span | from 0 V to 2.1 V, each end within 5 mV |
| Hold | r^n times the level's step under 1 mV, with n all readings of the hold |
| Settled currents | strictly monotonic in V |
| Fitted cubic | monotonic over the span and its 5 mV margins |
| Readings per level | 4 or more, and at least `-drop` + 2 |
| Entries | finite numbers only, no level without readings, no level applied twice (1 uV) |
| Settling | at least one level gives r, and every r lies between 0 and 1 |
| Reconstruction | a current beyond the cubic's value 5 mV outside the span |

The step of the first level is known only with `-from`. Without it, the step is estimated from the first reading in use and the level's r.

Note that ten readings per level on 0.3 V steps are refused for r above 0.565, which the probe's r passes above about 0.5 V. Twelve readings leave 0.44 mV at r = 0.58.

## Reconstruction

`kaosa::unshare` takes one current per sampling cycle and returns V1 for each,

    V1[n] = (V2[n] - r V2[n-1]) / (1 - r)

with V2 from `kaosa::level` and r from `kaosa::ratio` at the mean of V2[n] and V2[n-1], the span over which C2's charge moved in that transfer. `kaosa::ratio` interpolates linearly against level and holds the end values beyond the end levels. The first sample has no predecessor, so the result has one value fewer than its input, and the value for current k belongs to sampling instant k.

`kaosa::order` places value k at t = (t0 + k Ts) modulo T and sorts by t. With Ts above T the samples arrive in time order. With Ts below T (the swapped clock case) they arrive in reverse order and the sort puts them right. A time within 1e-9 of a period below the wrap is taken as 0, because rounding in k Ts would otherwise move a sample taken at the wrap to the end of the period. `kaosa::align` shifts a rebuilt wave so that the rebuilt ROM clock's single rising crossing of the given level (50%) is at t = 0, wrapping modulo T.

## Interface

| Command | Returns |
|---|---|
| `kaosa::read_sweep file` | the sweep list |
| `kaosa::calibrate sweep ?-from V? ?-drop N? ?-floor V?` | calibration dictionary |
| `kaosa::level cal current` | level in V |
| `kaosa::ratio cal v` | r |
| `kaosa::record cal` | one text line per level and the fit residual |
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
| levels | {v settled_current r} per level, by level |
| ratios | {level r} for the levels that measured their own r, by level |
| lag_mv | {v lag} per level, r^n times the step, mV |
| residual_mv | rms fit residual in level, mV |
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

`tclsh tests/tcl/all.tcl` from the project root runs the tcltest files in tests/tcl/ and ends with tcltest's summary and a line `N passed, N failed`. It exits non-zero when a test fails or a test file fails to run. The hand-written inputs are in tests/cases/.

The forward model (tests/tcl/probe_model.tcl) has a falling cubic transfer, an affine pedestal, r = 0.56 + 0.01 v taken at the mean of the new and old hold levels, and one reading per cycle. Its transfer is an exact cubic, so the tests see the settling, the recursion and the ordering and not the fit residual of real curves.

| Test group | Case | Bound |
|---|---|---|
| calibrate-1 | settled currents, r per level, fit, inverse, up against down sweep (R2), a rising transfer | 1e-6 relative, 0.0003, 1 uV, 1 mV |
| calibrate-2 | 7 levels, span to 1.8 V, 5 and 10 readings a level, folded transfer, garbled, NaN, Inf, duplicate, flat | refused |
| sweep | file round trip, non-numeric reading, empty level, NaN, cut line, 7 levels, missing file | refused where garbled |
| reconstruct-1 | ramp from 100 samples at 10.1 ns and at 9.9 ns | 1 mV rms |
| reconstruct-2 | first high sample of a 0 to 1.8 V square (R3), out-of-span currents, margins, 0 V after a down sweep | 3 mV, refused, 1 mV |
| reconstruct-3 | 300 ps edge with r interpolated and with one mid-range r (R5) | under 1 mV, over 3 mV |
| align, measure | crossings, rise time, rms, worst in both orders, mismatch, garbled input | known answers |

The last run gave 85 passed and 1 failed. The miss is reconstruct-2.4, which asks the model's currents at 0 V and 2.1 V to invert to the end levels within 1 nV. Calibration leaves them 13 nV and 220 nV off, from a bias of about 1e-7 in the settled currents that we have not traced.

On the same run the ramp was rebuilt to 0.05 mV rms at 10.1 ns and 0.02 mV rms at 9.9 ns. The steep edge was rebuilt to 0.68 mV worst case with r interpolated and 19.6 mV with one mid-range r. With a down sweep, whose r table reaches 0.03 V, the same edge was rebuilt to 0.06 mV, so most of the 0.68 mV comes from r held constant below the up sweep's lowest measured level at 0.27 V.
