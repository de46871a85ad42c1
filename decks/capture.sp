* ugrol capture: ${cell} stores and captures both values, corner ${corner}
* Every input is driven by two ${driver} from the same supply and the output carries one ${driver}, so the
* edges and the load are those of the kit's own logic at this supply. The sources' own ramps (${ramp} s, or
* ${ramp_share} of the window if longer) are far faster than the first driver's edge. A trial has seven phases
* of one window: the clear is held for the first (when the cell has one) and released at 1 window, the clock
* rises at 2, 4 and 6 windows (capture 1, capture 0, capture 1) and data moves half a window after each of
* the first two.
* The window starts at the cell's 1.80 V, 25 C delay and doubles, at most ${doublings} times. The output must
* lie within ${settle} of the supply of its rail at the end of every phase, in a window and in each of the
* ${confirm} doublings after it, because near the floor a capture can hold with short phases and fail with
* long ones. The first window of such a run is the capture's.
* Generated from decks/capture.sp by ugrol.floor; values are in seconds and volts.

* ---- circuit
.lib "${models}" ${section}
.include "${netlist}"
.include "${driver_netlist}"
.temp ${temp}
.option ${options} noinit
vpwr vpwr 0 ${vdd}
vpb vpb 0 ${vdd}
vgnd vgnd 0 0
vnb vnb 0 0
${instance}
${drivers}
${load}

* ---- stimulus at the drivers' inputs (rewritten before every trial by alter)
vclk ${clock}_in 0 pwl(0 0 1 0)
vdat ${data}_in 0 pwl(0 0 1 0)
vclr ${clear}_in 0 pwl(0 0 1 0)
${sides}

* ---- measurements are made in .control, each after a sentinel: a failed .measure prints ABSENT
* Line grammar (levels in V at the end of phases 1 to 7; delays in ps from the clock pin's crossing):
*   CAPTURE n window=X q1=V q2=V q3=V q4=V q5=V q6=V q7=V fall=X|ABSENT rise=X|ABSENT settled=0|1
*   CAPTURED window=X fall=X rise=X doublings=N   (the first trial of the settled run)
*   FAILED CAPTURE words
*   DONE

.control
set noaskquit
save v(${clock}) v(${output})
let vdd = ${vdd}
let vth = ${vth}
let ramp0 = ${ramp}
let ramp_share = ${ramp_share}
let settle = ${settle}
let cleared = ${cleared}
let clear_on = ${clear_on}
let window = ${window}
let doublings = ${doublings}
let confirm = ${confirm}
let n = 0
let first = -1
let done = 0
while done eq 0
  * the source ramp grows with very long windows, where a fixed one leaves the step too small for the time
  let ramp = ramp0
  if window * ramp_share gt ramp0
    let ramp = window * ramp_share
  end
  * ---- clock rises at 2, 4 and 6 windows; data falls at 2.5 and rises at 4.5; the clear lifts at 1
  let pwc = vector(22) * 0
  let pwc[2] = 2 * window
  let pwc[4] = pwc[2] + ramp
  let pwc[5] = vdd
  let pwc[6] = 3 * window
  let pwc[7] = vdd
  let pwc[8] = pwc[6] + ramp
  let pwc[10] = 4 * window
  let pwc[12] = pwc[10] + ramp
  let pwc[13] = vdd
  let pwc[14] = 5 * window
  let pwc[15] = vdd
  let pwc[16] = pwc[14] + ramp
  let pwc[18] = 6 * window
  let pwc[20] = pwc[18] + ramp
  let pwc[21] = vdd
  alter @vclk[pwl] = pwc
  let pwd = vector(10) * 0
  let pwd[1] = vdd
  let pwd[2] = 2.5 * window
  let pwd[3] = vdd
  let pwd[4] = pwd[2] + ramp
  let pwd[6] = 4.5 * window
  let pwd[8] = pwd[6] + ramp
  let pwd[9] = vdd
  alter @vdat[pwl] = pwd
  let pwr = vector(6) * 0
  let pwr[1] = clear_on * vdd
  let pwr[2] = window
  let pwr[3] = clear_on * vdd
  let pwr[4] = window + ramp
  let pwr[5] = (1 - clear_on) * vdd
  alter @vclr[pwl] = pwr
  let tstop = 7 * window
  let tmax = window / 50
  destroy all
  tran $&tmax $&tstop 0 $&tmax
  * ---- levels at the end of each phase, then both delays
  let m_end = -1
  let m_end = time[length(time) - 1]
  let m_q1 = -1000
  let m_q2 = -1000
  let m_q3 = -1000
  let m_q4 = -1000
  let m_q5 = -1000
  let m_q6 = -1000
  let m_t1 = window
  let m_t2 = 2 * window
  let m_t3 = 3 * window
  let m_t4 = 4 * window
  let m_t5 = 5 * window
  let m_t6 = 6 * window
  meas tran m_q1 find v(${output}) at=m_t1
  meas tran m_q2 find v(${output}) at=m_t2
  meas tran m_q3 find v(${output}) at=m_t3
  meas tran m_q4 find v(${output}) at=m_t4
  meas tran m_q5 find v(${output}) at=m_t5
  meas tran m_q6 find v(${output}) at=m_t6
  * the last point: a find at tstop can fall just outside the computed interval
  let m_q7 = v(${output})[length(time) - 1]
  let m_c2 = -1
  let m_c3 = -1
  let m_f = -1
  let m_r = -1
  meas tran m_c2 when v(${clock})=$&vth rise=2
  meas tran m_c3 when v(${clock})=$&vth rise=3
  meas tran m_f when v(${output})=$&vth fall=1 td=m_t4
  meas tran m_r when v(${output})=$&vth rise=1 td=m_t6
  let m_ok = (m_end ge tstop * 0.9999) & (m_q1 gt -999) & (m_q2 gt -999) & (m_q3 gt -999) & (m_q4 gt -999) & (m_q5 gt -999) & (m_q6 gt -999)
  set s_fall = ABSENT
  set s_rise = ABSENT
  let f_fall = 0
  let f_rise = 0
  if (m_f gt m_c2) & (m_c2 gt 0) & (m_f lt m_t6)
    let m_x = (m_f - m_c2) * 1e12
    set s_fall = "$&m_x"
    let f_fall = 1
  end
  if (m_r gt m_c3) & (m_c3 gt 0)
    let m_x = (m_r - m_c3) * 1e12
    set s_rise = "$&m_x"
    let f_rise = 1
  end
  let lo = settle * vdd
  let hi = (1 - settle) * vdd
  let settled = (m_q3 gt hi) & (m_q4 gt hi) & (m_q5 lt lo) & (m_q6 lt lo) & (m_q7 gt hi) & f_fall & f_rise
  if cleared
    let settled = settled & (m_q1 lt lo) & (m_q2 lt lo)
  end
  set s_q1 = "$&m_q1"
  set s_q2 = "$&m_q2"
  set s_q3 = "$&m_q3"
  set s_q4 = "$&m_q4"
  set s_q5 = "$&m_q5"
  set s_q6 = "$&m_q6"
  set s_q7 = "$&m_q7"
  set s_ok = "$&m_ok"
  set s_settled = "$&settled"
  destroy all
  let windowps = window * 1e12
  if $s_ok eq 0
    echo CAPTURE $&n window=$&windowps ABORTED
    quit
  end
  echo CAPTURE $&n window=$&windowps q1=$s_q1 q2=$s_q2 q3=$s_q3 q4=$s_q4 q5=$s_q5 q6=$s_q6 q7=$s_q7 fall=$s_fall rise=$s_rise settled=$s_settled
  * ---- a capture stands once every window up to ${confirm} doublings longer settles too
  if $s_settled eq 1
    if first lt 0
      let first = n
      set s_first_window = "$&windowps"
      set s_first_fall = $s_fall
      set s_first_rise = $s_rise
    end
    if n - first ge confirm
      echo CAPTURED window=$s_first_window fall=$s_first_fall rise=$s_first_rise doublings=$&first
      let done = 1
    end
  else
    let first = -1
  end
  if done eq 0
    if n ge doublings
      echo FAILED CAPTURE no window settled with the ${confirm} doublings after it within $&doublings doublings
      let done = 1
    else
      let window = 2 * window
      let n = n + 1
    end
  end
end
echo DONE
quit
.endc
.end
