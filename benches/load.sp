KAOSA capacitance added to the probed nodes while tracking
* SUPPLIES
Vdd vdd 0 {vdd}
Vddh vddh 0 {vddh}

* SAMPLING CLOCK THROUGH 50 OHM
Vclk clksrc 0 pulse(0 {vdd} 0 100p 100p 4.95n 10.1n)
Rclk clksrc clks 50

* CONTROL
* Probes 0, 2 and 3 track, and none is selected.
Von on 0 {vdd}
Ron on run 1k
Roff off 0 1k
Vcal vcal 0 1

* RAMPS
* 0.1 to 2.1 V over 17 sampling cycles, about 12 mV/ns, so that i = C dv/dt
* and M1 keeps up with the ramp to well under 1 mV. Each probed node has a twin
* without a probe, and the difference of their currents is the probe's load.
.param tramp=171.7n
Vr0 r0 0 pwl(0 0.1 {tramp} 2.1)
Vrb rb 0 pwl(0 0.1 {tramp} 2.1)
Vr2 r2 0 pwl(0 0.1 {tramp} 2.1)
Vrs rs 0 pwl(0 0.1 {tramp} 2.1)
Vr3 r3 0 pwl(0 0.1 {tramp} 2.1)
Vrc rc 0 pwl(0 0.1 {tramp} 2.1)
Rs0 r0 p0 100
Rsb rb bl 100
Rs2 r2 p2 100
Rss rs se 100
Rs3 r3 p3 100
Rsc rc clk 100
Rp1 p1 0 1k

XDUT p0 p1 p2 p3 clks run off run run off off off off off off off off vcal iout beat vdd vddh 0 kaosa_core
Rload iout 0 50
Cload iout 0 2p

* PROBED BITLINE AND ITS TWIN
* Wordlines low and precharge off: the whole column load of rows, wire and neighbours.
XBLP p0 0 0 0 0 0 0 0 0 vdd vdd 0 rom_bitline
XBL bl 0 0 0 0 0 0 0 0 vdd vdd 0 rom_bitline

* SENSE ENABLE AND CLOCK NODES
* bench loads for a defined node, the same on each twin
CSEP p2 0 20f
CSE se 0 20f
CCLKP p3 0 20f
CCLK clk 0 20f

.tran 100p {tramp}
.control
run
let slope = 2.0/171.7e-9
let worst_pct = 0
let worst_se = 0
let worst_clk = 0
let k = 1
while k < 17
  let t1 = k*10.1e-9 + 3.2e-9
  let t2 = k*10.1e-9 + 5.2e-9
  meas tran i0 avg i(vr0) from=$&t1 to=$&t2
  meas tran ib avg i(vrb) from=$&t1 to=$&t2
  meas tran i2 avg i(vr2) from=$&t1 to=$&t2
  meas tran is avg i(vrs) from=$&t1 to=$&t2
  meas tran i3 avg i(vr3) from=$&t1 to=$&t2
  meas tran ic avg i(vrc) from=$&t1 to=$&t2
  let cline = -ib/slope
  let cprobe = (ib - i0)/slope
  let pct = 100*cprobe/cline
  let cse = (is - i2)/slope*1e15
  let cclk = (ic - i3)/slope*1e15
  if pct > worst_pct
    let worst_pct = pct
  end
  if cse > worst_se
    let worst_se = cse
  end
  if cclk > worst_clk
    let worst_clk = cclk
  end
  echo "window $&k probe $&cprobe line $&cline se $&cse clock $&cclk"
  let k = k + 1
end
let bitline_added_pct = worst_pct
let se_added_ff = worst_se
let clock_added_ff = worst_clk
print bitline_added_pct se_added_ff clock_added_ff
.endc
.end
