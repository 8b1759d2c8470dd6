KAOSA isolation of a calibrated probe from a running, deselected clock probe
* SUPPLIES
Vdd vdd 0 {vdd}
Vddh vddh 0 {vddh}

* CLOCKS THROUGH 50 OHM
Vclks clkssrc 0 pulse(0 {vdd} 0.5n 100p 100p 4.95n 10.1n)
Rclks clkssrc clks 50
Vclk clksrc 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
Rclk clksrc clk 50
CCLK clk 0 20f

* CONTROL THROUGH 1 KOHM
* Probe 0 runs in calibration from the start and is selected in cycle 17, with VCAL
* settled at VDD, so the step of its hold node on selection can be read. Probe 3
* tracks the ROM clock in the first run and is idle in the second.
.param clock_on=1
Von on 0 {vdd}
Ron on run0 1k
Ron2 on calm0 1k
Roff off 0 1k
Vsel0 sel0src 0 pwl(0 0 179.2n 0 179.3n {vdd})
Rsel0 sel0src sel0 1k
Vrun3 run3src 0 {vdd*clock_on}
Rrun3 run3src run3 1k

* CALIBRATION LEVEL THROUGH 1 KOHM
* eight levels of 14 cycles from cycle 20, as in the whole run
Vvcal vcalsrc 0 pwl(0 {vdd} 209.5000n {vdd} 209.6000n 2.1 350.9000n 2.1 351.0000n 1.8 492.3000n 1.8
+ 492.4000n 1.5 633.7000n 1.5 633.8000n 1.2 775.1000n 1.2 775.2000n 0.9 916.5000n 0.9 916.6000n 0.6
+ 1057.9000n 0.6 1058.0000n 0.3 1199.3000n 0.3 1199.4000n 0.0)
Rvcal vcalsrc vcal 1k
Cvcal vcal 0 1p

* PROBED NODES
* a precharged bitline on probe 0, and the idle probes' nodes on ground
Vin0 in0src 0 {vdd}
Rin0 in0src p0 1k
Cin0 p0 0 100f

XDUT p0 off off clk clks run0 off off run3 sel0 off off off calm0 off off off vcal iout beat vdd vddh 0 kaosa_core
Rload iout 0 50
Cload iout 0 2p

.save v(iout) v(xdut.hold0)
.tran 100p 1350n 0 20p
.control
set wr_singlescale
set wr_vecnames
run
wrdata isolate_on.txt v(iout) v(xdut.hold0)
alterparam clock_on=0
reset
run
wrdata isolate_off.txt v(iout) v(xdut.hold0)
.endc
.end
