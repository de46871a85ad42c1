* ugrol clear table: ${cell} ${related} to ${output}, corner ${corner}
* Generated from decks/clear.sp by ugrol.clear; values are in seconds, farads and volts.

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
vclk ${clock} 0 pwl(0 0 1 0)
vdat ${data} 0 pwl(0 0 1 0)
vclr ${related} 0 pwl(0 0 1 0)
${sides}

* ---- measurements, each after a sentinel; a failed .measure prints ABSENT
* Line grammar (cell_fall from the clear's input threshold crossing, fall_transition and per in ps; slew in ps,
* load in fF, levels in V):
*   CLEAR i j k clk=V d=V slew=X load=X cell_fall=X|ABSENT fall_transition=X|ABSENT per=X doublings=N
*   CLEAR i j k ABORTED
*   CLEAR i j k UNSETTLED per=X doublings=N
*   DONE

.control
set noaskquit
save v(${clock}) v(${data}) v(${related}) v(${output})
let vdd = ${vdd}
let vin = ${vin}
let vth = ${vth}
let vlo = ${vlo}
let vhi = ${vhi}
let rampk = ${rampk}
let quick = ${quick}
let derate = ${derate}
let timescale = ${timescale}
let kper = ${kper}
let settle = ${settle} * vdd
let doublings = ${doublings}
let tmax = ${tmax_share} * timescale
let rq = quick * rampk
* a trailing 0 keeps a one-value list a vector; the loops stop before it
compose slews values ${index_1} 0
compose loads values ${index_2} 0
compose clks values ${state_clock} 0
compose dats values ${state_data} 0
let i = 0
while i lt length(slews) - 1
let j = 0
while j lt length(loads) - 1
let k = 0
while k lt length(clks) - 1
  let sc = slews[i]
  let cl = loads[j]
  let rc = sc * rampk
  let clo = clks[k] * vdd
  let dlo = dats[k] * vdd
  let per = 2 * rc + kper * timescale
  alter cload = $&cl
  let n = 0
  let settled = 0
  while settled eq 0
    * ---- capture a 1, set the side state, then clear
    let r1 = per
    let r1e = r1 + rq
    let c2 = 2 * per
    let c2e = c2 + rq
    let d3 = 3 * per
    let d3e = d3 + rq
    let t4 = 4 * per
    let t4e = t4 + rc
    let tstop = 5 * per
    alter @vclk[pwl] = [ 0 0 $&r1 0 $&r1e $&vdd $&c2 $&vdd $&c2e $&clo ]
    alter @vdat[pwl] = [ 0 $&vdd $&d3 $&vdd $&d3e $&dlo ]
    alter @vclr[pwl] = [ 0 $&vdd $&t4 $&vdd $&t4e 0 ]
    destroy all
    tran $&tmax $&tstop 0 $&tmax
    let tend = -1
    let tend = time[length(time) - 1]
    let rs = -1
    let qf = -1
    let qf80 = -1
    let qf20 = -1
    let v2 = -1000
    let v3 = -1000
    let v4 = -1000
    let ve = -1000
    let vc = -1000
    let vd = -1000
    let m_c2 = c2
    let m_d3 = d3
    let m_t4 = t4
    meas tran v2 find v(${output}) at=m_c2
    meas tran v3 find v(${output}) at=m_d3
    meas tran v4 find v(${output}) at=m_t4
    meas tran vc find v(${clock}) at=m_t4
    meas tran vd find v(${data}) at=m_t4
    let m_ae = tend - tmax / 100
    meas tran ve find v(${output}) at=m_ae
    meas tran rs when v(${related})=$&vin fall=1
    meas tran qf when v(${output})=$&vth fall=1 td=$&t4
    meas tran qf80 when v(${output})=$&vhi fall=1 td=$&t4
    meas tran qf20 when v(${output})=$&vlo fall=1 td=$&t4
    * ---- values relative to the clear's crossing, taken before the plot is destroyed
    let m_ok = (tend ge tstop * 0.9999) & (rs gt 0) & (v2 gt -999) & (v3 gt -999) & (v4 gt -999) & (ve gt -999) & (vc gt -999) & (vd gt -999)
    set s_ok = "$&m_ok"
    let m_x = (abs(v2 - vdd) lt settle) & (abs(v3 - vdd) lt settle) & (abs(v4 - vdd) lt settle) & (abs(ve) lt settle)
    set s_settled = "$&m_x"
    set s_vc = "$&vc"
    set s_vd = "$&vd"
    set s_cf = ABSENT
    set s_ft = ABSENT
    if qf gt 0
      let x = (qf - rs) * 1e12
      set s_cf = "$&x"
    end
    if (qf20 gt 0) & (qf80 gt 0)
      let x = (qf20 - qf80) / derate * 1e12
      set s_ft = "$&x"
    end
    destroy all
    if $s_ok eq 0
      echo CLEAR $&i $&j $&k ABORTED
      quit
    end
    let settled = $s_settled
    if settled eq 0
      if n ge doublings
        let perps = per * 1e12
        echo CLEAR $&i $&j $&k UNSETTLED per=$&perps doublings=$&n
        quit
      end
      let per = 2 * per
      let n = n + 1
    end
  end
  let slewps = sc * 1e12
  let loadff = cl * 1e15
  let perps = per * 1e12
  echo CLEAR $&i $&j $&k clk=$s_vc d=$s_vd slew=$&slewps load=$&loadff cell_fall=$s_cf fall_transition=$s_ft per=$&perps doublings=$&n
  let k = k + 1
end
let j = j + 1
end
let i = i + 1
end
echo DONE
quit
.endc
.end
