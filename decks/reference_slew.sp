* ugrol reference slew: ${cell} chain of 4, stage 3 measured, corner ${corner}
* A ramp of ${ramp} s (0 to 100 %) drives stage 1. Each stage output carries the next stage's input and
* ${load} F, so stage 3's output edges are the slews of ordinary logic. The deck runs at ${vref} V and at
* ${vdd} V, one transient window at a time: the window doubles until stage 3 settles within ${settle} of
* the supply of its static level after each edge, at most ${doublings} doublings.
* Generated from decks/reference_slew.sp by ugrol.grids; values are in seconds, farads and volts.

* ---- circuit
.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
.option ${options} noinit
vpwr vpwr 0 ${vref}
vpb vpb 0 ${vref}
vgnd vgnd 0 0
vnb vnb 0 0
${stages}
c1 n1 0 ${load}
c2 n2 0 ${load}
c3 n3 0 ${load}
c4 n4 0 ${load}

* ---- stimulus (rewritten before every transient by alter): a rises, then falls one window later
vin a 0 pwl(0 0 1 0)

* ---- measurements are made in .control, each after a sentinel (-1): a failed .measure prints ABSENT.

.control
set noaskquit
save v(a) v(n3)
let ramp = ${ramp}
let lower = ${lower_share}
let upper = ${upper_share}
let derate = ${derate}
let settle = ${settle}
let doublings = ${doublings}
let steps = ${steps}
compose supplies values ${vref} ${vdd}
let s = 0
while s lt length(supplies)
  let v = supplies[s]
  alter vpwr = $&v
  alter vpb = $&v
  let vlo = lower * v
  let vhi = upper * v
  * ---- stage 3's static levels with a low and with a high input: near threshold leakage holds them off the rails
  let pwa = vector(10) * 0
  alter @vin[pwl] = pwa
  op
  let x = v(n3)
  set s_high = "$&x"
  destroy all
  let pwa = vector(10) * 0 + v
  let pwa[0] = 0
  let pwa[2] = 1
  let pwa[4] = 2
  let pwa[6] = 3
  let pwa[8] = 4
  alter @vin[pwl] = pwa
  op
  let x = v(n3)
  set s_low = "$&x"
  destroy all
  let q_high = $s_high
  let q_low = $s_low
  let w = ${window}
  let k = 0
  let settled = 0
  while settled eq 0
    * ---- a rises at t1 (stage 3 falls), falls at t2 (stage 3 rises); stop one window later
    let t1 = ramp
    let t2 = t1 + w
    let tstop = t2 + w
    let pwa = vector(10) * 0
    let pwa[2] = t1
    let pwa[4] = t1 + ramp
    let pwa[5] = v
    let pwa[6] = t2
    let pwa[7] = v
    let pwa[8] = t2 + ramp
    alter @vin[pwl] = pwa
    let tmax = w / steps
    destroy all
    tran $&tmax $&tstop 0 $&tmax
    let m_end = -1
    let m_end = time[length(time) - 1]
    let m_low = -1000
    let m_f80 = -1
    let m_f20 = -1
    let m_r20 = -1
    let m_r80 = -1
    let m_t2 = t2
    meas tran m_low find v(n3) at=m_t2
    * the last point: a find at tstop can fall just outside the computed interval
    let m_high = v(n3)[length(time) - 1]
    meas tran m_f80 when v(n3)=$&vhi fall=1
    meas tran m_f20 when v(n3)=$&vlo fall=1
    meas tran m_r20 when v(n3)=$&vlo rise=1 td=m_t2
    meas tran m_r80 when v(n3)=$&vhi rise=1 td=m_t2
    let m_ok = m_end ge tstop * 0.9999
    let m_settled = (abs(m_low - q_low) le settle * v) & (abs(m_high - q_high) le settle * v)
    set s_ok = "$&m_ok"
    set s_settled = "$&m_settled"
    set s_rise = ABSENT
    set s_fall = ABSENT
    if (m_r20 gt 0) & (m_r80 gt 0)
      let x = (m_r80 - m_r20) / derate * 1e12
      set s_rise = "$&x"
    end
    if (m_f80 gt 0) & (m_f20 gt 0)
      let x = (m_f20 - m_f80) / derate * 1e12
      set s_fall = "$&x"
    end
    destroy all
    if $s_ok eq 0
      echo SLEW vdd=$&v ABORTED
      quit
    end
    let settled = $s_settled
    if settled eq 0
      if k ge doublings
        echo FAILED vdd=$&v stage 3 did not settle within $&doublings doublings of the window
        quit
      end
      let w = 2 * w
      let k = k + 1
    end
  end
  let wps = w * 1e12
  echo SLEW vdd=$&v rise=$s_rise fall=$s_fall window=$&wps doublings=$&k
  let s = s + 1
end
echo DONE
quit
.endc
.end
