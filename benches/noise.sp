KAOSA readout noise of one reading of probe 0, an estimate from .noise
* SUPPLIES
Vdd vdd 0 {vdd}
Vddh vddh 0 {vddh}

* SAMPLING CLOCK THROUGH 50 OHM
* The operating point is taken at its start, low, where phase 2 holds M2 on.
Vclks clkssrc 0 pulse(0 {vdd} 0.5n 100p 100p 4.95n 10.1n)
Rclks clkssrc clks 50

* CONTROL THROUGH 1 KOHM
* probe 0 runs, selected and tracking, from the start
Von on 0 {vdd}
Ron on run0 1k
Rsel on sel0 1k
Roff off 0 1k
Vcal vcal 0 1

* PROBED NODE
* 1.0 V, then 1.2 V from the low half of cycle 19
Vin0 in0src 0 pwl(0 1.0 199.4n 1.0 199.5n 1.2)
Rin0 in0src p0 1k
Cin0 p0 0 100f

XDUT p0 off off off clks run0 off off off sel0 off off off off off off off vcal iout beat vdd vddh 0 kaosa_core
Rload iout 0 50
Cload iout 0 2p
CBEAT beat 0 2f

* HELD LEVEL FOR THE OPERATING POINT
* HOLD2 floats, so a DC solution leaves it wherever leakage and gmin put it (about
* 90 mV). A noiseless 1 Gohm holds it at the level the transient reads, and is open
* during the transient.
Vhold hold 0 1.2
Rhold hold xdut.hold0 1e18 noisy=0

* TEST CURRENT INTO HOLD2
* gives the capacitance of the shared hold nodes and the gain from HOLD2 to IOUT
Itest 0 xdut.hold0 dc 0 ac 1
Bcelsius celsius 0 v={temper}

.control
* SLOPE AND SHARING RATIO
* Sample n is read 0.25 ns after CLKS rises in cycle n + 1.
save v(iout) v(xdut.hold0)
tran 100p 406n
meas tran iout_before find v(iout) at=202.75n
meas tran hold_before find v(xdut.hold0) at=202.75n
meas tran iout_after1 find v(iout) at=212.85n
meas tran iout_after2 find v(iout) at=222.95n
meas tran iout_after3 find v(iout) at=233.05n
meas tran iout_after find v(iout) at=404.75n
let slope_uv_per_mv = 1e3*abs(iout_after - iout_before)/0.2
let r_sharing = (iout_after3 - iout_after)/(iout_after2 - iout_after)
set slope = "$&slope_uv_per_mv"
set sharing = "$&r_sharing"

* HOLD NODE CAPACITANCE AND GAIN
* KLU aborts .noise, so the rest of the runs use the sparse solver.
option sparse
alter rhold = 1e9
alter vhold dc = $&hold_before
save v(xdut.hold0) v(iout) v(celsius)
op
set kelvin = "$&v(celsius)"
ac lin 1 10meg 10meg
let hold_cap_ff = 1e15*imag(1/v(xdut.hold0))/(2*pi*10e6)
let hold_gain = abs(v(iout)/v(xdut.hold0))
set capacitance = "$&hold_cap_ff"
set gain = "$&hold_gain"

* OUTPUT NOISE
* from 100 kHz, about the inverse of one whole run, to 100 GHz
save all
noise v(iout) itest dec 50 100k 100g 1
setplot noise2
let noise_output_uv = 1e6*onoise_total
let load_uv = 1e6*onoise_total_rload
let select_mirror_uv = 1e6*sqrt(onoise_total.m.xdut.xnm.xmd.msky130_fd_pr__nfet_g5v0d10v5^2 + onoise_total.m.xdut.xnm.xmo.msky130_fd_pr__nfet_g5v0d10v5^2)
let output_mirror_uv = 1e6*sqrt(onoise_total.m.xdut.xpm.xmd.msky130_fd_pr__pfet_g5v0d10v5^2 + onoise_total.m.xdut.xpm.xmc.msky130_fd_pr__pfet_g5v0d10v5^2 + onoise_total.m.xdut.xpm.xmo1.msky130_fd_pr__pfet_g5v0d10v5^2 + onoise_total.m.xdut.xpm.xmo2.msky130_fd_pr__pfet_g5v0d10v5^2)
let converter_uv = 1e6*onoise_total.m.xdut.xp0.xm4.msky130_fd_pr__pfet_g5v0d10v5
let degeneration_uv = 1e6*sqrt(onoise_total_r.xdut.xp0.xrdeg.x0.rbody^2 + onoise_total_r.xdut.xp0.xrdeg.x0.rhead^2)
let named_uv = sqrt(load_uv^2 + select_mirror_uv^2 + output_mirror_uv^2 + converter_uv^2 + degeneration_uv^2)
echo "output noise by part: load $&load_uv uV, select mirror $&select_mirror_uv uV, output mirror $&output_mirror_uv uV, M4 $&converter_uv uV, RDEG $&degeneration_uv uV"

* The kit gives the fully-on nfet_g5v0d10v5 switches (M2, MS, the dump switches and
* the phase generator's pull-downs) nan, and ngspice leaves them out of onoise_total.
* M2's share is the kT/C below, and MS sits under the high drain impedance of M4.
* A negative part would pull the total under its named parts, and silent poly
* resistors would hide RDEG, so either voids the figures.
let noise_valid = (noise_output_uv ge 0.999*named_uv) and (degeneration_uv gt 0.1)
set valid = "$&noise_valid"

* HOLD CAPACITORS
* Reset every cycle through M1 and shared through M2, HOLD2 settles to the
* equilibrium variance kT/C2 of its own capacitance, C2 = r (C1 + C2) with M4's gate.
let slope_uv_per_mv = $slope
let r_sharing = $sharing
let hold_cap_ff = $capacitance
let hold_gain = $gain
let c2_ff = r_sharing*hold_cap_ff
let ktc_uv = 1e6*sqrt(1.380649e-23*($kelvin + 273.15)/(c2_ff*1e-15))*hold_gain

* ONE READING
let noise_iout_uv = sqrt(noise_output_uv^2 + ktc_uv^2)
let noise_input_mv = noise_iout_uv/slope_uv_per_mv
print r_sharing hold_cap_ff c2_ff hold_gain noise_output_uv ktc_uv
if $valid
  print slope_uv_per_mv noise_iout_uv noise_input_mv
else
  echo "noise figures void: a part below zero or silent poly resistors"
end
.endc
.end
