KAOSA rail power, probe 0 running and selected at 0.1 V input
* SUPPLIES
Vdd vdd 0 {vdd}
Vddh vddh 0 {vddh}

* SAMPLING CLOCK THROUGH 50 OHM
Vclk clksrc 0 pulse(0 {vdd} 0 100p 100p 4.95n 10.1n)
Rclk clksrc clks 50

* CONTROL
* Static levels through 1 kohm, about the drive of a small standard cell
Von on 0 {vdd}
Ron on run 1k
Ron2 on sel 1k
Roff off 0 1k
Vcal vcal 0 0

* PROBED NODES
* The probed node sits on 100 fF behind 1 kohm, like a precharged bitline.
Vin insrc 0 0.1
Rin insrc p0 1k
Cin p0 0 100f

XDUT p0 off off off clks run off off off sel off off off off off off off vcal iout beat vdd vddh 0 kaosa_core
Rload iout 0 50
Cload iout 0 2p

.tran 50p 101n
.control
run
meas tran ihigh avg i(vddh) from=50.5n to=101n
meas tran icore avg i(vdd) from=50.5n to=101n
meas tran vhigh avg v(vddh) from=50.5n to=101n
meas tran vcore avg v(vdd) from=50.5n to=101n
let rail_mw = -ihigh*vhigh*1e3
let core_mw = -icore*vcore*1e3
print rail_mw core_mw
.endc
.end
