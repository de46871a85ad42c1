* ugrol delay table: ${cell} ${related} to ${output} ${timing_type}, corner ${corner}
* One 7 x 7 table over input_net_transition (the related pin's slew) and total_output_net_capacitance.
* Each transient writes a 0, then captures a 1 (cell_rise, rise_transition), then a 0 (cell_fall,
* fall_transition), so both measured edges start from a stored value. The clock period starts at both ramps
* plus ${kper} timescales and doubles until the output lies within ${settle} of the supply of its rail before
* each measured edge and at the end, at most ${doublings} times.
* Generated from decks/delay.sp by ugrol.characterise; values are in seconds, farads and volts.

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
cload ${output} 0 1e-15

* ---- stimulus (rewritten before every transient by alter)
vclk ${related} 0 pwl(0 0 1 0)
vdat ${data} 0 pwl(0 0 1 0)
${sides}

* ---- measurements are made in .control, each after a sentinel (-1): a failed .measure prints ABSENT.

.control
set noaskquit
save v(${related}) v(${data}) v(${output})
let vdd = ${vdd}
let vin = ${vin}
let vth = ${vth}
let vlo = ${vlo}
let vhi = ${vhi}
let pin = ${pin_share}
let rampk = ${rampk}
let quick = ${quick}
let derate = ${derate}
let timescale = ${timescale}
let kper = ${kper}
let settle = ${settle} * vdd
let doublings = ${doublings}
* a trailing 0 keeps a one-value index a vector; the loops stop before it
compose slews values ${index_1} 0
compose loads values ${index_2} 0
let i = 0
while i lt length(slews) - 1
let j = 0
while j lt length(loads) - 1
  let sc = slews[i]
  let cl = loads[j]
  let rc = sc * rampk
  let rq = quick * rampk
  let per = 2 * rc + kper * timescale
  alter cload = $&cl
  let n = 0
  let settled = 0
  while settled eq 0
    * ---- clock: rising edges at per, 2 per, 3 per; falling edges half a period after each
    let r1 = per - pin * rc
    let r2 = 2 * per - pin * rc
    let r3 = 3 * per - pin * rc
    let f1 = 1.5 * per - (1 - pin) * rc
    let f2 = 2.5 * per - (1 - pin) * rc
    let r1e = r1 + rc
    let r2e = r2 + rc
    let r3e = r3 + rc
    let f1e = f1 + rc
    let f2e = f2 + rc
    alter @vclk[pwl] = [ 0 0 $&r1 0 $&r1e $&vdd $&f1 $&vdd $&f1e 0 $&r2 0 $&r2e $&vdd $&f2 $&vdd $&f2e 0 $&r3 0 $&r3e $&vdd ]
    * ---- data: 0 for the first edge, 1 for the second, 0 for the third; each change mid-way in the clock's low phase
    let d1 = 1.75 * per
    let d1e = d1 + rq
    let d2 = 2.75 * per
    let d2e = d2 + rq
    alter @vdat[pwl] = [ 0 0 $&d1 0 $&d1e $&vdd $&d2 $&vdd $&d2e 0 ]
    let tstop = 4 * per
    let tmax = ${tmax_share} * timescale
    destroy all
    tran $&tmax $&tstop 0 $&tmax
    let tend = -1
    let tend = time[length(time) - 1]
    let ck2 = -1
    let ck3 = -1
    let qr = -1
    let qr20 = -1
    let qr80 = -1
    let qf = -1
    let qf80 = -1
    let qf20 = -1
    let v2 = -1000
    let v3 = -1000
    let ve = -1000
    let m_r2 = r2
    let m_r3 = r3
    meas tran v2 find v(${output}) at=m_r2
    meas tran v3 find v(${output}) at=m_r3
    let m_ae = tend - tmax / 100
    meas tran ve find v(${output}) at=m_ae
    meas tran ck2 when v(${related})=$&vin rise=2
    meas tran ck3 when v(${related})=$&vin rise=3
    meas tran qr when v(${output})=$&vth rise=1 td=$&ck2
    meas tran qr20 when v(${output})=$&vlo rise=1 td=$&ck2
    meas tran qr80 when v(${output})=$&vhi rise=1 td=$&ck2
    meas tran qf when v(${output})=$&vth fall=1 td=$&ck3
    meas tran qf80 when v(${output})=$&vhi fall=1 td=$&ck3
    meas tran qf20 when v(${output})=$&vlo fall=1 td=$&ck3
    * ---- values relative to the measured clock crossings, taken before the plot is destroyed
    * ($&x keeps six significant digits: an absolute time of some ns would lose its sub-ps part)
    let m_ok = (tend ge tstop * 0.9999) & (ck2 gt 0) & (ck3 gt 0) & (v2 gt -999) & (v3 gt -999) & (ve gt -999)
    set s_ok = "$&m_ok"
    let m_x = (abs(v2) lt settle) & (abs(v3 - vdd) lt settle) & (abs(ve) lt settle)
    set s_settled = "$&m_x"
    set s_cr = ABSENT
    set s_rt = ABSENT
    set s_cf = ABSENT
    set s_ft = ABSENT
    if qr gt 0
      let x = (qr - ck2) * 1e12
      set s_cr = "$&x"
    end
    if (qr20 gt 0) & (qr80 gt 0)
      let x = (qr80 - qr20) / derate * 1e12
      set s_rt = "$&x"
    end
    if qf gt 0
      let x = (qf - ck3) * 1e12
      set s_cf = "$&x"
    end
    if (qf20 gt 0) & (qf80 gt 0)
      let x = (qf20 - qf80) / derate * 1e12
      set s_ft = "$&x"
    end
    destroy all
    if $s_ok eq 0
      echo DELAY $&i $&j ABORTED
      quit
    end
    let settled = $s_settled
    if settled eq 0
      if n ge doublings
        let perps = per * 1e12
        echo DELAY $&i $&j UNSETTLED per=$&perps doublings=$&n
        quit
      end
      let per = 2 * per
      let n = n + 1
    end
  end
  let slewps = sc * 1e12
  let loadff = cl * 1e15
  let perps = per * 1e12
  echo DELAY $&i $&j slew=$&slewps load=$&loadff cell_rise=$s_cr rise_transition=$s_rt cell_fall=$s_cf fall_transition=$s_ft per=$&perps doublings=$&n
  let j = j + 1
end
let i = i + 1
end
echo DONE
quit
.endc
.end
