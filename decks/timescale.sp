* ugrol timescale: ${cell} ${related} to ${output}, corner ${corner}
* The relaxed clock-to-output delay of the cell at this corner. Every phase of a trial is one window: the
* clock rises at 1, 3 and 5 windows and falls at 2 and 4; data rises at 1.5 windows and falls at 3.5, so the
* edges store 0, capture 1 and capture 0. A trial has settled when the output lies within 10 % of the supply
* of its rail at the second and third clock edges and at the end. The window starts at the cell's 1.80 V,
* 25 C delay and doubles until a trial settles, at most ${doublings} times.
* Generated from decks/timescale.sp by ugrol.characterise; values are in seconds and volts.

* ---- circuit
.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
.option ${options} noinit
vpwr vpwr 0 ${vdd}
vpb vpb 0 ${vdd}
vgnd vgnd 0 0
vnb vnb 0 0
${instance}
cload ${output} 0 ${load}

* ---- stimulus (rewritten before every trial by alter)
vclk ${related} 0 pwl(0 0 1 0)
vdat ${data} 0 pwl(0 0 1 0)
${sides}

* ---- measurements are made in .control, each after a sentinel: a failed .measure prints ABSENT
* Line grammar (times in ps, relative to the clock crossing of the capturing edge; levels in V):
*   SCALE n window=X v2=V v3=V vend=V rise=X|ABSENT fall=X|ABSENT end=X settled=0|1
*   TIMESCALE rise=X fall=X window=X doublings=N
*   FAILED SCALE words
*   DONE

.control
set noaskquit
save v(${related}) v(${data}) v(${output})
let vdd = ${vdd}
let vin = ${vin}
let vth = ${vth}
let pin = ${pin_share}
let rampk = ${rampk}
let quick = ${quick}
let window = ${window}
let doublings = ${doublings}
let rq = quick * rampk
let n = 0
let done = 0
while done eq 0
  * ---- clock and data edges, one window apart
  let pwc = vector(22) * 0
  let pwc[2] = window - pin * rq
  let pwc[4] = pwc[2] + rq
  let pwc[5] = vdd
  let pwc[6] = 2 * window - (1 - pin) * rq
  let pwc[7] = vdd
  let pwc[8] = pwc[6] + rq
  let pwc[10] = 3 * window - pin * rq
  let pwc[12] = pwc[10] + rq
  let pwc[13] = vdd
  let pwc[14] = 4 * window - (1 - pin) * rq
  let pwc[15] = vdd
  let pwc[16] = pwc[14] + rq
  let pwc[18] = 5 * window - pin * rq
  let pwc[20] = pwc[18] + rq
  let pwc[21] = vdd
  alter @vclk[pwl] = pwc
  let pwd = vector(10) * 0
  let pwd[2] = 1.5 * window
  let pwd[4] = pwd[2] + rq
  let pwd[5] = vdd
  let pwd[6] = 3.5 * window
  let pwd[7] = vdd
  let pwd[8] = pwd[6] + rq
  alter @vdat[pwl] = pwd
  let tstop = ceil(6 * window * 1e12) * 1e-12
  let tmax = window / 50
  destroy all
  tran $&tmax $&tstop 0 $&tmax
  * ---- measurements, each after its sentinel
  let m_end = -1
  let m_c2 = -1
  let m_c3 = -1
  let m_r = -1
  let m_f = -1
  let m_v2 = -1000
  let m_v3 = -1000
  let m_ve = -1000
  let m_end = time[length(time) - 1]
  let m_a2 = 3 * window - pin * rq
  let m_a3 = 5 * window - pin * rq
  meas tran m_c2 when v(${related})=$&vin rise=2
  meas tran m_c3 when v(${related})=$&vin rise=3
  meas tran m_v2 find v(${output}) at=m_a2
  meas tran m_v3 find v(${output}) at=m_a3
  let m_ae = m_end - tmax / 100
  meas tran m_ve find v(${output}) at=m_ae
  meas tran m_r when v(${output})=$&vth rise=1 td=m_a2
  meas tran m_f when v(${output})=$&vth fall=1 td=m_a3
  let m_ok = (m_end ge tstop * 0.9999) & (m_c2 gt 0) & (m_c3 gt 0) & (m_v2 gt -999) & (m_v3 gt -999) & (m_ve gt -999)
  set s_rise = ABSENT
  set s_fall = ABSENT
  set f_rise = 0
  set f_fall = 0
  if (m_r gt m_c2) & (m_c2 gt 0) & (m_r lt m_a3)
    let m_x = (m_r - m_c2) * 1e12
    set s_rise = "$&m_x"
    set f_rise = 1
  end
  if (m_f gt m_c3) & (m_c3 gt 0)
    let m_x = (m_f - m_c3) * 1e12
    set s_fall = "$&m_x"
    set f_fall = 1
  end
  let m_x = (m_end - m_c2) * 1e12
  set s_end = "$&m_x"
  set s_ok = "$&m_ok"
  set s_v2 = "$&m_v2"
  set s_v3 = "$&m_v3"
  set s_ve = "$&m_ve"
  destroy all
  let windowps = window * 1e12
  if $s_ok eq 0
    echo SCALE $&n window=$&windowps ABORTED
    quit
  end
  * ---- settled: every level within 10 % of the supply of its rail, and both delays measured
  let settled = ($s_v2 lt 0.1 * vdd) & ($s_v3 gt 0.9 * vdd) & ($s_ve lt 0.1 * vdd)
  let settled = settled & ($f_rise eq 1) & ($f_fall eq 1)
  echo SCALE $&n window=$&windowps v2=$s_v2 v3=$s_v3 vend=$s_ve rise=$s_rise fall=$s_fall end=$s_end settled=$&settled
  if settled
    echo TIMESCALE rise=$s_rise fall=$s_fall window=$&windowps doublings=$&n
    let done = 1
  else
    if n ge doublings
      echo FAILED SCALE the output did not settle within $&doublings doublings of the window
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
