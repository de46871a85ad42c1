* ugrol min_pulse_width: ${cell} ${pin} ${edge}_constraint, corner ${corner}
* Generated from decks/pulse_width.sp by ugrol.pulse; values are in seconds and volts, printed times in ps.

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
* The pulsed pin is driven by two sources in series, the priming edges below and the pulse above, so that each
* keeps a fixed count of breakpoints whether the pulse is a trapezoid or a triangle.
vpri ${node}_prime 0 pwl(0 ${vrest} 1 ${vrest})
vpul ${node} ${node}_prime pwl(0 0 1 0)
vaux ${aux} 0 pwl(0 0 1 0)
${sides}

* ---- measurements are made in .control, each after a sentinel:
* a missing crossing of the output prints ABSENT; a transient cut short prints ABORTED.

.control
set noaskquit
save v(${node}) v(${aux}) v(${output})
* ---- parameters of this table
let mode = ${mode}
let prove = ${prove}
let vdd = ${vdd}
let vin = ${vin}
let vth = ${vth}
let pin = ${pin_share}
let rampk = ${rampk}
let quick = ${quick}
let refguess = ${refguess}
let nsweep = ${nsweep}
let kspan = ${kspan}
let kwide = ${kwide}
let capmargin = ${capmargin}
let margin = ${margin}
let tolabs = ${tolabs}
let tolrel = ${tolrel}
let tolmax = ${tolmax}
* ---- entries: point, state, slew, state level, output sense, value to prove and priming phase multiples; a
* trailing 0 keeps a one-entry list a vector
compose ei values ${entry_i} 0
compose es values ${entry_s} 0
compose eslew values ${entry_slew} 0
compose elevel values ${entry_level} 0
compose esgn values ${entry_sgn} 0
compose evalue values ${entry_value} 0
compose eks values ${entry_ks} 0
compose ekh values ${entry_kh} 0
compose ekl values ${entry_kl} 0
compose ekd values ${entry_kd} 0
let psw = vector(nsweep)
* ---- levels of the pulsed pin: before the priming edges, between them, after them; the pulse's sign
let l0 = vdd * (mode eq 3)
let l1 = vdd
let l2 = vdd * (mode ne 1)
let amp = vdd * (1 - 2 * (mode ne 1))
* share of the leading and trailing ramps before their threshold crossings
let shl = pin * (mode eq 1) + (1 - pin) * (mode ne 1)
let sht = 1 - shl
let e = 0
while e lt length(ei) - 1
  let i = ei[e]
  let s = es[e]
  let slew = eslew[e]
  let lev = elevel[e]
  let sgn = esgn[e]
  let value = evalue[e]
  let ks = eks[e]
  let kh = ekh[e]
  let kl = ekl[e]
  let kd = ekd[e]
  let rp = slew * rampk
  let rq = quick * rampk
  let slewps = slew * 1e12
  let valueps = value * 1e12
  echo ENTRY $&i $&s slew=$&slewps level=$&lev sgn=$&sgn value=$&valueps
  * a slow ramp adds up to half of itself to the delay: the first relaxed trial allows for all of it
  let ref = refguess + rp
  let w = ref + rp
  let wd = kwide * w
  let phase = 0
  let k = 0
  let n = 0
  let last = 0
  let lo = 0
  let hi = 0
  let tol = tolabs
  let d = 0
  let wspan = 0
  let wstep = 0
  let capn = 0
  while phase lt 9
    * ---- times of one trial: priming edges, the data move, the pulse's two threshold crossings
    let tc1 = ks * w + rp
    let high = kh * ref
    if high lt 2 * rp
      let high = 2 * rp
    end
    let tf1 = tc1 + high
    let tl = tf1 + kl * w
    let td = tl - kd * w
    if mode eq 2
      let td = tc1 + high
      let tl = td + kd * w
      let tf1 = tl + w
    end
    let tt = tl + wd
    * ---- the pulsed pin's priming edges; in mode 3 they are flat
    let ra = rp + (rq - rp) * (mode eq 3)
    let pwa = vector(10) * 0
    let pwa[1] = l0
    let pwa[2] = tc1 - pin * ra
    let pwa[3] = l0
    let pwa[4] = pwa[2] + ra
    let pwa[5] = l1
    let pwa[6] = tf1 - (1 - pin) * ra
    let pwa[7] = l1
    let pwa[8] = pwa[6] + ra
    let pwa[9] = l2
    * ---- the pulse: two full ramps, or where they overlap the triangle that keeps both threshold crossings
    let a1 = tl - shl * rp
    let b1 = tt - sht * rp
    let pwb = vector(8) * 0
    let pwb[0] = a1
    if b1 ge a1 + rp
      let pwb[2] = a1 + rp
      let pwb[3] = amp
      let pwb[4] = b1
      let pwb[5] = amp
      let pwb[6] = b1 + rp
    else
      let tpk = (a1 + b1 + rp) / 2
      let pwb[2] = tpk
      let pwb[3] = amp * (tpk - a1) / rp
      let pwb[4] = b1 + rp
      let pwb[6] = b1 + 2 * rp
    end
    * ---- the other driven pin: data in modes 1 and 2 (old value, then the new one), the clock in mode 3
    if mode eq 3
      let pwc = vector(10) * 0
      let pwc[2] = tc1 - pin * rq
      let pwc[4] = pwc[2] + rq
      let pwc[5] = vdd
      let pwc[6] = tf1 - (1 - pin) * rq
      let pwc[7] = vdd
      let pwc[8] = pwc[6] + rq
      let pwc[9] = vdd * lev
    else
      let pwc = vector(6) * 0
      let pwc[1] = vdd * (1 - lev)
      let pwc[2] = td - rq / 2
      let pwc[3] = vdd * (1 - lev)
      let pwc[4] = td + rq / 2
      let pwc[5] = vdd * lev
    end
    alter @vpri[pwl] = pwa
    alter @vpul[pwl] = pwb
    alter @vaux[pwl] = pwc
    let tstop = ceil((tt + 2.5 * ref) * 1e12) * 1e-12
    let tmax = ${tmax_share} * ref
    destroy all
    tran $&tmax $&tstop 0 $&tmax
    * ---- measurements from the saved vectors, each after its sentinel; m_ names live in the transient's plot.
    * Each crossing and level is interpolated here between the two time points around it, as meas would round
    * a time to seven significant digits.
    let m_lead = 1e3
    let m_trail = 1e3
    let m_q = -1
    let m_v0 = -1000
    let m_vs = -1000
    let m_n = length(time)
    let m_end = time[m_n - 1]
    let m_ta = time[0,m_n-2]
    let m_tb = time[1,m_n-1]
    let m_dt = m_tb - m_ta
    let m_a = v(${node})[0,m_n-2]
    let m_b = v(${node})[1,m_n-1]
    let m_x = m_ta + (vin - m_a) / (m_b - m_a + (m_b eq m_a)) * m_dt
    let m_up = (m_a lt vin) & (m_b ge vin) & (m_tb gt a1)
    let m_dn = (m_a gt vin) & (m_b le vin) & (m_tb gt a1)
    if mode eq 1
      let m_hit = m_up
    else
      let m_hit = m_dn
    end
    let m_lead = vecmin(m_hit * m_x + (1 - m_hit) * 1e3)
    if mode eq 1
      let m_hit = m_dn & (m_x gt m_lead)
    else
      let m_hit = m_up & (m_x gt m_lead)
    end
    let m_trail = vecmin(m_hit * m_x + (1 - m_hit) * 1e3)
    let m_a = v(${output})[0,m_n-2]
    let m_b = v(${output})[1,m_n-1]
    let m_x = m_ta + (vth - m_a) / (m_b - m_a + (m_b eq m_a)) * m_dt
    if sgn gt 0
      let m_hit = (m_a lt vth) & (m_b ge vth) & (m_x ge a1)
    else
      let m_hit = (m_a gt vth) & (m_b le vth) & (m_x ge a1)
    end
    let m_q = vecmax(m_hit * m_x)
    if m_q le 0
      let m_q = -1
    end
    let m_in = (m_ta le a1) & (m_tb gt a1)
    if mean(m_in) gt 0
      let m_v0 = mean(m_in * (m_a + (a1 - m_ta) / m_dt * (m_b - m_a))) * length(m_in)
    end
    let m_samp = m_trail + 2 * ref
    let m_in = (m_ta le m_samp) & (m_tb gt m_samp)
    if mean(m_in) gt 0
      let m_vs = mean(m_in * (m_a + (m_samp - m_ta) / m_dt * (m_b - m_a))) * length(m_in)
    end
    * ---- values relative to the measured crossings, taken before the plot is destroyed
    * ($&x keeps six significant digits: an absolute time of some ns would lose its sub-ps part)
    let m_ok = m_end ge tstop * 0.9999
    let m_found = (m_lead lt 1e2) & (m_trail lt 1e2) & (m_vs gt -999) & (m_v0 gt -999)
    let m_hasq = m_q gt 0
    let m_ck = m_lead
    if mode eq 2
      let m_ck = m_trail
    end
    let m_x = (m_lead - tl) * 1e12
    set s_ld = "$&m_x"
    let m_x = (m_trail - m_lead) * 1e12
    set s_wd = "$&m_x"
    let m_x = (m_q - m_ck) * 1e12
    set s_dq = "$&m_x"
    let m_x = (m_samp - m_trail) * 1e12
    set s_samp = "$&m_x"
    let m_x = (m_end - m_trail) * 1e12
    set s_end = "$&m_x"
    set s_ok = "$&m_ok"
    set s_found = "$&m_found"
    set s_hasq = "$&m_hasq"
    set s_vs = "$&m_vs"
    set s_v0 = "$&m_v0"
    destroy all
    * ---- judge (ugrol.pulse judges every printed line again, from these printed values)
    let wps = wd * 1e12
    let refps = ref * 1e12
    let dq = $s_dq * 1e-12
    let gm = ($s_vs - vth) * sgn
    let init = (($s_v0 - vth) * sgn) lt 0
    let ok = (gm gt 0) & init
    if phase eq 0
      set s_phase = REF0
    end
    if phase eq 1
      set s_phase = REF
    end
    if phase eq 2
      set s_phase = SWEEP
    end
    if phase eq 3
      set s_phase = BISECT
    end
    if phase eq 5
      set s_phase = INSIDE
    end
    if phase eq 6
      set s_phase = OUTSIDE
    end
    if $s_ok eq 0
      echo TRIAL $&i $&s $s_phase $&n w=$&wps ABORTED
      quit
    end
    if $s_found eq 0
      echo FAILED $&i $&s $s_phase the pulse's threshold crossings or the output's levels were not found at width $&wps ps
      quit
    end
    if $s_hasq eq 0
      echo TRIAL $&i $&s $s_phase $&n w=$&wps ld=$s_ld wd=$s_wd v0=$s_v0 q=ABSENT samp=$s_samp vs=$s_vs gm=$&gm ref=$&refps end=$s_end pass=$&ok
    else
      echo TRIAL $&i $&s $s_phase $&n w=$&wps ld=$s_ld wd=$s_wd v0=$s_v0 q=$s_dq samp=$s_samp vs=$s_vs gm=$&gm ref=$&refps end=$s_end pass=$&ok
    end
    * ---- next step
    if phase eq 0
      if ok & ($s_hasq eq 1)
        let ref = dq
        let w = ref + rp
        let wd = kwide * w
        let phase = 1
      else
        echo FAILED $&i $&s REF0 the relaxed pulse did not do its work
        quit
      end
    else
    if phase eq 1
      if ok & ($s_hasq eq 1)
        let ref = dq
        let w = ref + rp
        let tol = tolrel * ref
        if tol lt tolabs
          let tol = tolabs
        end
        if tol gt tolmax
          let tol = tolmax
        end
        let d = margin * tol
        let wspan = kspan * w
        let wstep = wspan / nsweep
        let refps = ref * 1e12
        let tolps = tol * 1e12
        let spanps = wspan * 1e12
        let stepps = wstep * 1e12
        let dps = d * 1e12
        echo REFERENCE $&i $&s ref=$&refps tol=$&tolps span=$&spanps step=$&stepps d=$&dps
        if prove
          let phase = 5
          let wd = value + d
        else
          let phase = 2
          let k = 0
          let wd = wstep
        end
      else
        echo FAILED $&i $&s REF the relaxed pulse did not do its work
        quit
      end
    else
    if phase eq 2
      let psw[$&k] = ok
      let k = k + 1
      let n = k
      let wd = wstep * (k + 1)
      if k ge nsweep
        * ---- bracket: exactly one change from fail to pass
        let cg = 0
        let glo = 0
        let m = 1
        while m lt nsweep
          let mm = m - 1
          if psw[$&m] ne psw[$&mm]
            let cg = cg + 1
            let glo = m - 1
          end
          let m = m + 1
        end
        let glops = wstep * (glo + 1) * 1e12
        echo SWEEP $&i $&s changes=$&cg at=$&glops
        if (cg eq 1) & (psw[0] eq 0)
          * trial cap: the trials that halve the bracket under the tolerance, and a margin
          let capn = floor(ln(wstep / tol) / ln(2)) + 1
          if capn lt 0
            let capn = 0
          end
          let capn = capn + capmargin
          let lo = wstep * (glo + 1)
          let hi = lo + wstep
          let wd = (lo + hi) / 2
          let n = 0
          let phase = 3
        else
          echo FAILED $&i $&s SWEEP no single change from fail to pass in the sweep
          quit
        end
      end
    else
    if phase eq 3
      let n = n + 1
      if ok
        let hi = wd
        let last = 1
      else
        let lo = wd
        let last = 0
      end
      let wd = (lo + hi) / 2
      if ((hi - lo) lt tol) & (last eq 1)
        let hips = hi * 1e12
        echo RESULT $&i $&s $&hips
        let phase = 9
      else
        if n ge capn
          echo FAILED $&i $&s BISECT the trial cap was reached
          quit
        end
      end
    else
    if phase eq 5
      let wd = value - d
      let phase = 6
      if wd le 0
        echo FAILED $&i $&s OUTSIDE the width outside the value is not positive
        let phase = 9
      end
    else
      let phase = 9
    end
    end
    end
    end
    end
  end
  let e = e + 1
end
echo DONE
quit
.endc
.end
