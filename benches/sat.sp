KAOSA saturation margin of M4 and the select mirror output over VCAL
* SUPPLIES
Vdd vdd 0 {vdd}
Vddh vddh 0 {vddh}

* SAMPLING CLOCK THROUGH 50 OHM
Vclk clksrc 0 pulse(0 {vdd} 0 100p 100p 4.95n 10.1n)
Rclk clksrc clks 50

* CONTROL
* Probe 0 runs, is selected and is in calibration.
Von on 0 {vdd}
Ron on run 1k
Ron2 on sel 1k
Ron3 on calm 1k
Roff off 0 1k

* CALIBRATION LEVELS
* the eight calibration levels, -0.1 to 2.1 V, in steps of six cycles, through 1 kohm
Vcal vcalsrc 0 pwl(0 -0.1 60.5n -0.1 60.6n 0.214 121.1n 0.214 121.2n 0.529 181.7n 0.529 181.8n 0.843
+ 242.3n 0.843 242.4n 1.157 302.9n 1.157 303n 1.471 363.5n 1.471 363.6n 1.786 424.1n 1.786 424.2n 2.1)
Rcal vcalsrc vcal 1k
Cp0 p0 0 100f
Rp0 p0 0 1k

XDUT p0 off off off clks run off off off sel off off off calm off off off vcal iout beat vdd vddh 0 kaosa_core
Rload iout 0 50
Cload iout 0 2p

.save v(iout) v(vcal)
.save @m.xdut.xp0.xm4.msky130_fd_pr__pfet_g5v0d10v5[vds]
.save @m.xdut.xp0.xm4.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
.save @m.xdut.xnm.xmo.msky130_fd_pr__nfet_g5v0d10v5[vds]
.save @m.xdut.xnm.xmo.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.tran 100p 485n
.control
run
let m4 = abs(@m.xdut.xp0.xm4.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xp0.xm4.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let mo = abs(@m.xdut.xnm.xmo.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xnm.xmo.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let worst_m4 = 10
let worst_mo = 10
let k = 0
while k < 8
  let t1 = (k*6 + 5)*10.1e-9 + 4.5e-9
  meas tran a find m4 at=$&t1
  meas tran b find mo at=$&t1
  meas tran lvl find v(vcal) at=$&t1
  echo "level $&lvl m4 $&a mirror $&b"
  if a < worst_m4
    let worst_m4 = a
  end
  if b < worst_mo
    let worst_mo = b
  end
  let k = k + 1
end
let sat_m4_mv = worst_m4*1e3
let sat_mirror_mv = worst_mo*1e3
let sat_margin_mv = sat_m4_mv
if sat_mirror_mv < sat_m4_mv
  let sat_margin_mv = sat_mirror_mv
end
print sat_margin_mv sat_m4_mv sat_mirror_mv
.endc
.end
