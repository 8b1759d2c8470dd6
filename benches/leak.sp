KAOSA leakage into a probed node, probes and calibration switches off

* SUPPLIES
Vdd vdd 0 {vdd}
Vddh vddh 0 {vddh}

* CONTROL, ALL PROBES IDLE
* The sampling clock is held low, so the control latches stay transparent and the
* operating point is defined.
Vclk clks 0 0
Rctl ctl 0 1k
Vcal vcal 0 {vcalset}
.param vcalset=0

* PROBED NODES
* One swept level, and a zero-volt source into each node to read its leakage
Vnode node 0 0
Vp0 node p0 0
Vp1 node p1 0
Vp2 node p2 0
Vp3 node p3 0

XDUT p0 p1 p2 p3 clks ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl vcal iout beat vdd vddh 0 kaosa_core
Rload iout 0 50
Cload iout 0 2p

.control
let worst = 0
foreach vc 0 2.1
  alterparam vcalset = $vc
  reset
  dc vnode 0 1.98 0.09
  let leak = vecmax(abs(i(vp0)))
  if leak > worst
    let worst = leak
  end
  let leak = vecmax(abs(i(vp1)))
  if leak > worst
    let worst = leak
  end
  let leak = vecmax(abs(i(vp2)))
  if leak > worst
    let worst = leak
  end
  let leak = vecmax(abs(i(vp3)))
  if leak > worst
    let worst = leak
  end
end
let leak_na = worst*1e9
print leak_na
.endc
.end
