KAOSA uncalibrated transconductance ratio of probes 0 and 1 at 1.05 V
* SUPPLIES
Vdd vdd 0 {vdd}
Vddh vddh 0 {vddh}

* SAMPLING CLOCK THROUGH 50 OHM
Vclk clksrc 0 pulse(0 {vdd} 0 100p 100p 4.95n 10.1n)
Rclk clksrc clks 50

* CONTROL
* Both probes track. Probe 0 drives IOUT for cycles 0 to 25 and probe 1 from
* cycle 26. Selecting a probe moves the source of its M4 by volts, which kicks
* its hold node, so each reading waits 18 cycles.
Von on 0 {vdd}
Ron on run 1k
Roff off 0 1k
Vsel0 sel0src 0 pwl(0 {vdd} 362.5n {vdd} 362.6n 0)
Rsel0 sel0src sel0 1k
Vsel1 sel1src 0 pwl(0 0 362.5n 0 362.6n {vdd})
Rsel1 sel1src sel1 1k
Vcal vcal 0 1

* INPUT LEVELS
* 1.15 V, then 0.95 V from cycle 18 on probe 0 and from cycle 54 on probe 1
Vin0 in0src 0 pwl(0 1.15 181.9n 1.15 182n 0.95)
Vin1 in1src 0 pwl(0 1.15 545.5n 1.15 545.6n 0.95)
Rin0 in0src p0 1k
Rin1 in1src p1 1k
Cin0 p0 0 100f
Cin1 p1 0 100f

XDUT p0 p1 off off clks run run off off sel0 sel1 off off off off off off vcal iout beat vdd vddh 0 kaosa_core
Rload iout 0 50
Cload iout 0 2p

.save v(iout)
.tran 100p 728n
.control
run
* readings just before the end of the track phase of cycles 17, 35, 53 and 71
meas tran i0hi find v(iout) at=176.6n
meas tran i0lo find v(iout) at=358.4n
meas tran i1hi find v(iout) at=540.2n
meas tran i1lo find v(iout) at=722.0n
let gm0 = (i0lo - i0hi)/0.2
let gm1 = (i1lo - i1hi)/0.2
let probe_ratio_pct = 100*gm0/gm1
print probe_ratio_pct
.endc
.end
