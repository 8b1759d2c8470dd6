KAOSA control path of probe 0, RUN, SEL and CALM through the shifters and latches to the 5 V gates
* SUPPLIES
Vdd vdd 0 {vdd}
Vddh vddh 0 {vddh}

* SAMPLING CLOCK THROUGH 50 OHM
Vclk clksrc 0 pulse(0 {vdd} 0.5n 100p 100p 4.95n 10.1n)
Rclk clksrc clks 50

* CONTROL THROUGH 1 KOHM
* Eleven states of three cycles. Each change is made 0.5 ns after CLKS falls, where the
* register's outputs change in the whole circuit.
Vrun runsrc 0 pwl(0 0 26.25n 0 26.35n {vdd} 177.75n {vdd} 177.85n 0 208.05n 0 208.15n {vdd}
+ 238.35n {vdd} 238.45n 0 298.95n 0 299.05n {vdd})
Vsel selsrc 0 pwl(0 0 56.55n 0 56.65n {vdd} 147.45n {vdd} 147.55n 0 208.05n 0 208.15n {vdd}
+ 238.35n {vdd} 238.45n 0)
Vcalm calmsrc 0 pwl(0 0 86.85n 0 86.95n {vdd} 117.15n {vdd} 117.25n 0 208.05n 0 208.15n {vdd}
+ 238.35n {vdd} 238.45n 0 268.65n 0 268.75n {vdd})
Rrun runsrc run 1k
Rsel selsrc sel 1k
Rcalm calmsrc calm 1k
Roff off 0 1k
Vcal vcalsrc 0 1.0
Rcal vcalsrc vcal 1k
Ccal vcal 0 1p

* PROBED NODE
Vin insrc 0 {vdd}
Rin insrc p0 1k
Cin p0 0 100f

XDUT p0 off off off clks run off off off sel off off off calm off off off vcal iout beat vdd vddh 0 kaosa_core
Rload iout 0 50
Cload iout 0 2p

.save v(vdd) v(vddh) v(run) v(sel) v(calm)
.save v(xdut.phi1t0) v(xdut.phi1c0) v(xdut.phi2p0) v(xdut.runb0) v(xdut.tosum0) v(xdut.todump0)
.save v(xdut.xphase.phi1l) v(xdut.xphase.phi2l) v(xdut.xphase.phi1u) v(xdut.xphase.phi2u)
.save v(xdut.xphase.phi1h)
.save v(xdut.xphase.xg0.runu) v(xdut.xphase.xg0.runub) v(xdut.xphase.xg0.selu)
.save v(xdut.xphase.xg0.selub) v(xdut.xphase.xg0.calmu) v(xdut.xphase.xg0.calmub)
.tran 20p 334n
.control
run
compose run_state values 0 1 1 1 1 1 0 1 0 0 1
compose sel_state values 0 0 1 1 1 0 0 1 0 0 0
compose calm_state values 0 0 0 1 0 0 0 1 0 1 1
meas tran rail find v(vddh) at=1n
meas tran core find v(vdd) at=1n
let core_half = core/2
let rail_half = rail/2
let high = 0.9*rail
let low = 0.1*rail
let failures = 0
let checks = 0
let delay_worst = 0
let window_least = 1
let slack_least = 1

* GATE LEVELS IN EVERY STATE
* Code 2 is a gate that toggles, 1 one held high and 0 one held low. The window opens
* 2 ns into the first cycle after the change, past the tail of the old phase 2, and
* closes as CLKS falls in the state's last cycle.
let expect = vector(6)
let k = 0
while k < 11
  let r = run_state[k]
  let s = sel_state[k]
  let c = calm_state[k]
  let expect[0] = 2*r*(1 - c)
  let expect[1] = 2*r*c
  let expect[2] = 2*r
  let expect[3] = 1 - r
  let expect[4] = s
  let expect[5] = 1 - s
  let first = 3*k
  if k = 0
    let first = 1
  end
  let t_from = 0.5e-9 + first*10.1e-9 + 2e-9
  let t_to = 5.55e-9 + (3*k + 2)*10.1e-9
  let j = 0
  foreach gate phi1t0 phi1c0 phi2p0 runb0 tosum0 todump0
    meas tran top max v(xdut.$gate) from=$&t_from to=$&t_to
    meas tran bottom min v(xdut.$gate) from=$&t_from to=$&t_to
    let e = expect[j]
    let bad = 0
    if e = 2
      if top < high
        let bad = 1
      end
      if bottom > low
        let bad = 1
      end
    end
    if e = 1
      if bottom < high
        let bad = 1
      end
    end
    if e = 0
      if top > low
        let bad = 1
      end
    end
    if bad = 1
      echo "state $&k $gate wrong: expected $&e, between $&bottom and $&top V"
    end
    let failures = failures + bad
    let checks = checks + 1
    let j = j + 1
  end
  let k = k + 1
end

* SHIFTER DELAY AGAINST THE LATCH
* From the control pin at VDD/2 to the later side of its shifter at VDDH/2, against the
* time to the next rise of phase 1, when the latches close. A shifter that never settles
* keeps the preset value and counts as a failure.
let k = 1
while k < 11
  let t_change = 6.1e-9 + (3*k - 1)*10.1e-9
  let t_look = t_change - 0.3e-9
  let t_give_up = t_change + 10e-9
  let j = 0
  foreach line run sel calm
    if j = 0
      let now = run_state[k]
      let before = run_state[k - 1]
    end
    if j = 1
      let now = sel_state[k]
      let before = sel_state[k - 1]
    end
    if j = 2
      let now = calm_state[k]
      let before = calm_state[k - 1]
    end
    if now <> before
      let t_pin = -1
      let t_up = -1
      let t_down = -1
      let t_close = -1
      meas tran t_pin when v($line)=$&core_half cross=1 from=$&t_look to=$&t_give_up
      meas tran t_up when v(xdut.xphase.xg0.{$line}u)=$&rail_half cross=1 from=$&t_look to=$&t_give_up
      meas tran t_down when v(xdut.xphase.xg0.{$line}ub)=$&rail_half cross=1 from=$&t_look to=$&t_give_up
      meas tran t_close when v(xdut.xphase.phi1h)=$&rail_half rise=1 from=$&t_look to=$&t_give_up
      if t_pin < 0 | t_up < 0 | t_down < 0 | t_close < 0
        echo "state $&k $line: shifter or latch clock missing"
        let failures = failures + 1
      else
        let t_done = t_up
        if t_down > t_done
          let t_done = t_down
        end
        let delay = t_done - t_pin
        let window = t_close - t_pin
        echo "state $&k $line delay $&delay window $&window"
        if delay > delay_worst
          let delay_worst = delay
        end
        if window < window_least
          let window_least = window
        end
        if window - delay < slack_least
          let slack_least = window - delay
        end
      end
      let checks = checks + 1
    end
    let j = j + 1
  end
  let k = k + 1
end

* PHASE SHIFTERS AND NON-OVERLAP
* cycle 4, probe 0 tracking
let t_begin = 0.5e-9 + 4*10.1e-9
let t_end = t_begin + 10.1e-9
let phase_worst = 0
foreach phase phi1 phi2
  meas tran in_rise when v(xdut.xphase.{$phase}l)=$&core_half rise=1 from=$&t_begin to=$&t_end
  meas tran out_rise when v(xdut.xphase.{$phase}u)=$&rail_half rise=1 from=$&in_rise to=$&t_end
  meas tran in_fall when v(xdut.xphase.{$phase}l)=$&core_half fall=1 from=$&t_begin to=$&t_end
  meas tran out_fall when v(xdut.xphase.{$phase}u)=$&rail_half fall=1 from=$&in_fall to=$&t_end
  echo "$phase shifter rise $&out_rise $&in_rise fall $&out_fall $&in_fall"
  if out_rise - in_rise > phase_worst
    let phase_worst = out_rise - in_rise
  end
  if out_fall - in_fall > phase_worst
    let phase_worst = out_fall - in_fall
  end
end
meas tran track_off when v(xdut.phi1t0)=$&low fall=1 from=$&t_begin to=$&t_end
meas tran xfer_on when v(xdut.phi2p0)=$&low rise=1 from=$&track_off to=$&t_end
meas tran xfer_off when v(xdut.phi2p0)=$&low fall=1 from=$&xfer_on
meas tran track_on when v(xdut.phi1t0)=$&low rise=1 from=$&xfer_off
let gap = xfer_on - track_off
if track_on - xfer_off < gap
  let gap = track_on - xfer_off
end

let ctrl_failures = failures
let ctrl_checks = checks
let ctrl_delay_ps = delay_worst*1e12
let ctrl_window_ps = window_least*1e12
let ctrl_slack_ps = slack_least*1e12
let phase_shift_ps = phase_worst*1e12
let nonoverlap_ps = gap*1e12
print ctrl_failures ctrl_checks ctrl_delay_ps ctrl_window_ps ctrl_slack_ps phase_shift_ps nonoverlap_ps
.endc
.end
