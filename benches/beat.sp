KAOSA beat flip-flop on the ROM clock
* SUPPLIES
Vdd vdd 0 {vdd}
Vddh vddh 0 {vddh}

* CLOCKS THROUGH 50 OHM
* The ROM clock is delayed 2.5 ns, so that the sample of cycle 20 falls half a ROM
* period after its rising edge and two whole beat periods fit in 240 cycles.
Vclks clkssrc 0 pulse(0 {vdd} 0.5n 100p 100p 4.95n 10.1n)
Rclks clkssrc clks 50
Vclk clksrc 0 pulse(0 {vdd} 2.5n 100p 100p 4.9n 10n)
Rclk clksrc clk 50
CCLK clk 0 20f

* CONTROL THROUGH 1 KOHM
* The clock probe runs, as it does while TEN is set, and nothing is selected.
Von on 0 {vdd}
Ron on run3 1k
Roff off 0 1k
Vcal vcal 0 1

XDUT off off off clk clks off off off run3 off off off off off off off off vcal iout beat vdd vddh 0 kaosa_core
Rload iout 0 50
Cload iout 0 2p
CBEAT beat 0 2f

.csparam half={vdd/2}
.csparam halfh={vddh/2}
.save v(beat) v(xdut.sample) v(xdut.phi1t3)
.tran 100p 2425n
.control
set wr_singlescale
set wr_vecnames
run
* lead of the flip-flop's clock over the opening of M1 in the last cycle
meas tran tsample when v(xdut.sample)=$&half rise=last
meas tran topen when v(xdut.phi1t3)=$&halfh fall=last
let beat_lead_ps = (topen - tsample)*1e12
print beat_lead_ps
wrdata beat.txt v(beat)
.endc
.end
