KAOSA hold node levels and pedestal of one probe against its input level
* SUPPLIES
Vdd vdd 0 {vdd}
Vddh vddh 0 {vddh}

* SAMPLING CLOCK THROUGH 50 OHM
Vclk clksrc 0 pulse(0 {vdd} 0.5n 100p 100p 4.95n 10.1n)
Rclk clksrc clks 50

* CONTROL
* Probe 0 runs and is selected, so M4 carries its normal current.
Von on 0 {vdd}
Ron on run 1k
Ron2 on sel 1k
Roff off 0 1k
Vcal vcal 0 0

* PROBED NODE
* A 120 fF bitline behind 1 kohm. The levels fall from 2.1 V to 0 V, so the hold nodes
* settle from above into the 0 V level, 12 cycles for the first level and 10 for the
* rest. Each change is made 2.5 ns before CLKS rises, while M1 is open.
Vin insrc 0 pwl(0 2.1 119.2n 2.1 119.3n 2.0 220.2n 2.0 220.3n 1.5 321.2n 1.5 321.3n 1.0
+ 422.2n 1.0 422.3n 0.5 523.2n 0.5 523.3n 0.1 624.2n 0.1 624.3n 0)
Rin insrc p0 1k
Cin p0 0 120f

XDUT p0 off off off clks run off off off sel off off off off off off off vcal iout beat vdd vddh 0 kaosa_core
Rload iout 0 50
Cload iout 0 2p

.save v(vddh) v(p0) v(xdut.xp0.hold1) v(xdut.hold0) v(xdut.phi1t0) v(xdut.phi2p0)
.tran 20p 725.2n
.control
run
let level = vector(7)
let level[0] = 2.1
let level[1] = 2.0
let level[2] = 1.5
let level[3] = 1.0
let level[4] = 0.5
let level[5] = 0.1
let level[6] = 0
let ped_high = -10
let ped_low = 10
let floor = 10
let edge_floor = 10
let top = -10
let kick_worst = 0
meas tran rail find v(vddh) at=1n
let half = rail/2
let k = 0
while k < 7
  let level_now = level[k]
  let t_end = (k*10 + 12)*10.1e-9 - 2.1e-9
  let t_begin = t_end - 10.1e-9

  * pedestal, from before M1 opens to just before M2 closes
  meas tran t_open when v(xdut.phi1t0)=half fall=1 from=$&t_begin to=$&t_end
  meas tran t_xfer when v(xdut.phi2p0)=0.3 rise=1 from=$&t_open to=$&t_end
  let t_track = t_open - 0.2e-9
  let t_held = t_xfer - 0.02e-9
  meas tran v_track find v(xdut.xp0.hold1) at=$&t_track
  meas tran v_held find v(xdut.xp0.hold1) at=$&t_held
  let ped = v_held - v_track

  * lowest hold levels, and HOLD2 as M4 reads it
  * HOLD1 is judged while M1 is open. It is taken apart at the edges of M1's gate, from
  * 0.4 ns before to 0.3 ns after it closes and from 0.1 ns before to 0.4 ns after it
  * opens, where the bottom plate of C1 may move against M1's charge.
  meas tran t_close when v(xdut.phi1t0)=half rise=1 from=$&t_begin to=$&t_end
  let close_from = t_close - 0.4e-9
  let close_to = t_close + 0.3e-9
  let open_from = t_open - 0.1e-9
  let open_to = t_open + 0.4e-9
  meas tran low_a min v(xdut.xp0.hold1) from=$&t_begin to=$&close_from
  meas tran low_c min v(xdut.xp0.hold1) from=$&open_to to=$&t_end
  meas tran edge_a min v(xdut.xp0.hold1) from=$&close_from to=$&close_to
  meas tran edge_b min v(xdut.xp0.hold1) from=$&open_from to=$&open_to
  let low1 = low_a
  if low_c < low1
    let low1 = low_c
  end
  let low_edge = edge_a
  if edge_b < low_edge
    let low_edge = edge_b
  end
  meas tran low2 min v(xdut.hold0) from=$&t_begin to=$&t_end
  meas tran held2 find v(xdut.hold0) at=$&t_track

  * kick on the probed node as M1 closes
  let t_kick = t_close + 1e-9
  meas tran node_rest find v(p0) at=$&t_begin
  meas tran node_low min v(p0) from=$&close_from to=$&t_kick
  meas tran node_high max v(p0) from=$&close_from to=$&t_kick
  let kick = node_rest - node_low
  if node_high - node_rest > kick
    let kick = node_high - node_rest
  end
  echo "level $&level_now pedestal $&ped hold1_low $&low1 hold1_edge_low $&low_edge hold2_low $&low2 hold2_held $&held2 kick $&kick"

  if ped > ped_high
    let ped_high = ped
  end
  if ped < ped_low
    let ped_low = ped
  end
  if kick > kick_worst
    let kick_worst = kick
  end
  if held2 > top
    let top = held2
  end
  if level_now < 0.05
    let floor = low1
    if low2 < floor
      let floor = low2
    end
    let edge_floor = low_edge
  end
  let k = k + 1
end
let hold_floor_mv = floor*1e3
let edge_floor_mv = edge_floor*1e3
let pedestal_spread_mv = (ped_high - ped_low)*1e3
let hold2_top_mv = top*1e3
let kick_mv = kick_worst*1e3
print hold_floor_mv edge_floor_mv pedestal_spread_mv hold2_top_mv kick_mv
.endc
.end
