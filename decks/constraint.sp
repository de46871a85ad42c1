* ugrol constraint search: ${cell} ${timing_type} ${edge}_constraint, corner ${corner}
* Generated from decks/constraint.sp by ugrol.characterise; values are in seconds and volts, printed times in ps.
* The search (reference, sweep, bisection, guides, priming and restart) is described in doc/constraint_search.md.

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
vdat ${pin} 0 pwl(0 ${vstart} 1 ${vstart})
${sides}

* ---- initial conditions of every node (alterparam sets them, reset loads them)
${ic_params}
${ic_lines}

* ---- measurements are made in .control, each after a sentinel:
* a failed .measure leaves the sentinel, printed as ABSENT; a transient cut short prints ABORTED.

.control
set noaskquit
* ---- parameters of this table
let mode = ${mode}
let vdd = ${vdd}
let vold = ${vold}
let vnew = ${vnew}
let vold_q = ${vold_q}
let vth = ${vth}
let vin = ${vin}
let pin = ${pin_share}
let rampk = ${rampk}
let quick = ${quick}
let refguess = ${refguess}
let nsweep = ${nsweep}
let capmargin = ${capmargin}
let pushk = ${pushk}
let tolabs = ${tolabs}
let tolrel = ${tolrel}
let tolmax = ${tolmax}
let sgn = ${sgn}
let nguide = ${nguide}
let gshare = ${gshare}
let gnear = ${gnear}
let krestart = ${krestart}
let holding = ${holding}
let premove = ${premove}
let glitch = ${glitch}
* ---- entries: table position, slews and phase multiples; a trailing 0 keeps a one-entry list a vector
compose ei values ${entry_i} 0
compose ej values ${entry_j} 0
compose esc values ${entry_slewc} 0
compose esd values ${entry_slewd} 0
compose eks values ${entry_ks} 0
compose ekh values ${entry_kh} 0
compose ekl values ${entry_kl} 0
compose ekd values ${entry_kd} 0
compose eguide values ${entry_guide} 0
compose egg values ${entry_gg} 0
compose egp values ${entry_gp} 0
let pgoal = vector(nsweep)
let ppush = vector(nsweep)
let icop = vector(${ic_count})
let ick = 0
let icv = 0
let ichi = 0
let iclo = 0
let t0 = 0
let t0s = 0
let t0ps = 0
let beforeps = 0
let primed = 0
let rs = 0
let ofmax = 0
let ofmin = 0
let first = 0
let settled = 0
let tstopr = 0
* ---- the operating point at the stimulus's first values, held by .ic for every trial from time zero
if krestart gt 0
  op
  foreach icnode ${ic_nodes}
    let icop[ick] = v($icnode)
    let ick = ick + 1
  end
  destroy all
  let ick = 0
  foreach icnode ${ic_nodes}
    let icv = icop[ick]
    let ichi = $&icv
    let iclo = icv - ichi
    alterparam ic$&ick = {$&ichi+($&iclo)}
    let ick = ick + 1
  end
  reset
end
* ---- every entry's results by table position (i, j), for guide 2: found, goal, pushout and both slews
let ncol = vecmax(ej) + 1
let hsize = (vecmax(ei) + 1) * ncol
let hv = vector(hsize) * 0
let hg = vector(hsize) * 0
let hp = vector(hsize) * 0
let hsc = vector(hsize) * 0
let hsd = vector(hsize) * 0
let e = 0
while e lt length(ei) - 1
  let i = ei[e]
  let j = ej[e]
  let sc = esc[e]
  let sd = esd[e]
  let ks = eks[e]
  let kh = ekh[e]
  let kl = ekl[e]
  let kd = ekd[e]
  let rc = sc * rampk
  let rd = sd * rampk
  let rq = quick * rampk
  let phase = 0
  let k = 0
  let n = 0
  let last = 0
  let rg = 0
  let rp = 0
  let fg = 0
  let fp = 0
  let primed = 0
  * a slow clock ramp adds up to half of itself to the delay: the first relaxed trial allows for all of it
  let ref = refguess + rc
  let w = ref + rc + rd
  let off = w * (1 - 2 * (mode eq 3))
  let lo = 0
  let hi = 0
  while phase lt 5
    * ---- one trial at offset off: the priming edge tc1 stores the opposite value, tc2 is the edge under test
    let tc1 = ks * w + rc
    * the high phase counts reference delays, not windows: the capture after it still drifts with its length
    * (a slow settling inside the cell that does not scale with the input ramps)
    let high = kh * ref
    if high lt 2 * rc
      let high = 2 * rc
    end
    let tf1 = tc1 + high
    let tc2 = tf1 + kl * w
    let tstop = tc2 + 2.5 * ref
    let a1 = tc1 - pin * rc
    let a2 = a1 + rc
    let b1 = tf1 - (1 - pin) * rc
    let b2 = b1 + rc
    let c1 = tc2 - pin * rc
    let c2 = c1 + rc
    * the breakpoints go to alter as vectors: $&x text keeps six significant digits of an absolute time
    let pwc = vector(14) * 0
    let pwc[2] = a1
    let pwc[4] = a2
    let pwc[5] = vdd
    let pwc[6] = b1
    let pwc[7] = vdd
    let pwc[8] = b2
    let pwc[10] = c1
    let pwc[12] = c2
    let pwc[13] = vdd
    let sh = (vnew gt vold) * pin + (vnew lt vold) * (1 - pin)
    * ---- priming: once an entry, before its first trial after the reference
    if (phase ge 2) & (primed eq 0)
      let primed = -1
      if krestart gt 0
        * the offsets this entry can try: its sweep, and the whole window should a guided sweep widen
        let ofmax = slo + (scount - 1) * sstep
        if ofmax lt w
          let ofmax = w
        end
        let ofmin = slo
        if ofmin gt -w
          let ofmin = -w
        end
        if mode eq 1
          let first = tc2 - ofmax - sh * rd
          let settled = tf1 + rc + premove * (tc2 - kd * w + rq - tf1 - rc)
        end
        if mode eq 2
          let first = tc2 + ofmin - (1 - sh) * rd
          let settled = tc2 - kd * w + rq
        end
        if mode eq 3
          let first = tc2 + ofmin - sh * rd
          let settled = tf1 + rc + premove * (tc2 - kd * w + rq - tf1 - rc)
        end
        let t0 = tc2 - krestart * w
        if t0 gt first - 0.5 * w
          let t0 = first - 0.5 * w
        end
        let t0 = floor(t0 * 1e12) * 1e-12
        if t0 gt settled + 0.5 * w
          let primed = 1
        end
      end
      if primed eq 1
        alter @vclk[pwl] = pwc
        if (mode ne 2) & (premove eq 0)
          let pwd = vector(4) * 0
          let pwd[1] = vold
          let pwd[2] = t0 + 1e-9
          let pwd[3] = vold
        end
        if (mode ne 2) & (premove eq 1)
          * the pin moves to its level before the edge under test kd windows ahead of it, after the priming edge
          let pwd = vector(6) * 0
          let pwd[1] = vnew
          let pwd[2] = tc2 - kd * w - (1 - sh) * rq
          let pwd[3] = vnew
          let pwd[4] = tc2 - kd * w - (1 - sh) * rq + rq
          let pwd[5] = vold
        end
        if mode eq 2
          let pwd = vector(6) * 0
          let pwd[1] = vold
          let pwd[2] = tc2 - kd * w - sh * rq
          let pwd[3] = vold
          let pwd[4] = tc2 - kd * w - sh * rq + rq
          let pwd[5] = vnew
        end
        alter @vdat[pwl] = pwd
        let tmax = ${tmax_share} * ref
        destroy all
        tran $&tmax $&t0 0 $&tmax
        let m_n = length(time)
        let m_end = time[m_n - 1]
        let t0ps = t0 * 1e12
        let beforeps = (tc2 - t0) * 1e12
        if m_end lt t0 * 0.9999
          echo PRIMED $&i $&j ABORTED t0=$&t0ps
          quit
        end
        let ick = 0
        foreach icnode ${ic_nodes}
          let icv = v($icnode)[m_n - 1]
          let ichi = $&icv
          let iclo = icv - ichi
          alterparam ic$&ick = {$&ichi+($&iclo)}
          let ick = ick + 1
        end
        set icfile = "${icbase}$&e"
        wrnodev $icfile
        destroy all
        reset
        echo PRIMED $&i $&j t0=$&t0ps before=$&beforeps file=$icfile
      else
        echo PRIMED $&i $&j NONE
      end
    end
    let rs = (phase ge 2) & (primed eq 1)
    let t0s = t0 * rs
    if rs
      * from t0 the clock holds low up to the edge under test
      let pwc = vector(6) * 0
      let pwc[2] = c1 - t0s
      let pwc[4] = c2 - t0s
      let pwc[5] = vdd
    end
    alter @vclk[pwl] = pwc
    if mode ne 2
      * one edge: before the clock edge by off (mode 1), after it by off (mode 3)
      let td = tc2 - off * (1 - 2 * (mode eq 3))
      let d1 = td - sh * rd
      let d2 = d1 + rd
      let pwd = vector(6) * 0
      let pwd[1] = vold
      let pwd[2] = d1 - t0s
      let pwd[3] = vold
      let pwd[4] = d2 - t0s
      let pwd[5] = vnew
      if premove & (rs eq 0)
        * from time zero the pin starts at its level after the edge and moves away kd windows before the clock edge
        let pwd = vector(10) * 0
        let pwd[1] = vnew
        let pwd[2] = tc2 - kd * w - (1 - sh) * rq
        let pwd[3] = vnew
        let pwd[4] = tc2 - kd * w - (1 - sh) * rq + rq
        let pwd[5] = vold
        let pwd[6] = d1
        let pwd[7] = vold
        let pwd[8] = d2
        let pwd[9] = vnew
      end
      alter @vdat[pwl] = pwd
    else
      let te = tc2 - kd * w
      let e1 = te - sh * rq
      let e2 = e1 + rq
      let tr = tc2 + off
      let d1 = tr - (1 - sh) * rd
      let d2 = d1 + rd
      if rs
        * from t0 the data holds the captured value up to its return
        let pwd = vector(6) * 0
        let pwd[1] = vnew
        let pwd[2] = d1 - t0s
        let pwd[3] = vnew
        let pwd[4] = d2 - t0s
        let pwd[5] = vold
      else
        let pwd = vector(10) * 0
        let pwd[1] = vold
        let pwd[2] = e1
        let pwd[3] = vold
        let pwd[4] = e2
        let pwd[5] = vnew
        let pwd[6] = d1
        let pwd[7] = vnew
        let pwd[8] = d2
        let pwd[9] = vold
      end
      alter @vdat[pwl] = pwd
    end
    if rs & (d1 - t0s lt 0.1 * w)
      echo FAILED $&i $&j PRIMED the data moves before the primed state ends
      quit
    end
    let tstop = tstop + (d2 + 1e-11 - tstop) * (d2 + 1e-11 gt tstop)
    if holding
      * a holding trial watches the output up to 2 reference delays past the later of both edges
      let m_x = d2 + 2.5 * ref
      let tstop = tstop + (m_x - tstop) * (m_x gt tstop)
    end
    * a whole number of ps prints exactly in the tran line below 1 us; past it the six digits round it, which
    * the end check (1e-4 of the stop time) allows
    let tstop = ceil(tstop * 1e12) * 1e-12
    let tmax = ${tmax_share} * ref
    * as in decks/verify.sp, the transient runs trail largest steps past its stop time and is judged up to it
    let tstopr = tstop - t0s + ${trail} * tmax
    let trun = tstop + ${trail} * tmax
    destroy all
    if rs
      tran $&tmax $&tstopr 0 $&tmax uic
    else
      tran $&tmax $&trun 0 $&tmax
    end
    * ---- measurements from the saved vectors, each after its sentinel; m_ names live in the transient's plot.
    * meas would round each time to seven significant digits, a tenth of a ps at some hundred ns, so every
    * crossing and level is interpolated here between the two time points around it.
    let m_end = -1
    let m_ck = -1
    let m_q = -1
    let m_dc = -1
    let m_v0 = -1000
    let m_vs = -1000
    let m_pk = -1000
    let m_win = -1
    let m_n = length(time)
    let m_end = time[m_n - 1] + t0s
    let m_ta = time[0,m_n-2] + t0s
    let m_tb = time[1,m_n-1] + t0s
    let m_dt = m_tb - m_ta
    let m_a = v(${related})[0,m_n-2]
    let m_b = v(${related})[1,m_n-1]
    let m_x = m_ta + (vin - m_a) / (m_b - m_a + (m_b eq m_a)) * m_dt
    let m_hit = (m_a lt vin) & (m_b ge vin) & (m_ta ge tf1)
    let m_ck = vecmin(m_hit * m_x + (1 - m_hit) * 1e3)
    if m_ck gt tstop
      let m_ck = -1
    end
    let m_a = v(${pin})[0,m_n-2]
    let m_b = v(${pin})[1,m_n-1]
    let m_x = m_ta + (vin - m_a) / (m_b - m_a + (m_b eq m_a)) * m_dt
    let m_hit = (((m_a lt vin) & (m_b ge vin)) | ((m_a gt vin) & (m_b le vin))) & (m_x le tstop)
    let m_dc = vecmax(m_hit * m_x)
    if m_dc le 0
      let m_dc = -1
    end
    let m_a = v(${output})[0,m_n-2]
    let m_b = v(${output})[1,m_n-1]
    let m_x = m_ta + (vth - m_a) / (m_b - m_a + (m_b eq m_a)) * m_dt
    if sgn gt 0
      let m_hit = (m_a lt vth) & (m_b ge vth) & (m_x ge c1) & (m_x le tstop)
    else
      let m_hit = (m_a gt vth) & (m_b le vth) & (m_x ge c1) & (m_x le tstop)
    end
    let m_q = vecmax(m_hit * m_x)
    if m_q le 0
      let m_q = -1
    end
    let m_in = (m_ta le c1) & (m_tb gt c1)
    if mean(m_in) gt 0
      let m_v0 = mean(m_in * (m_a + (c1 - m_ta) / m_dt * (m_b - m_a))) * length(m_in)
    end
    let m_samp = tc2 + 2 * ref
    if m_ck gt 0
      let m_samp = m_ck + 2 * ref
    end
    let m_in = (m_ta le m_samp) & (m_tb gt m_samp)
    if mean(m_in) gt 0
      let m_vs = mean(m_in * (m_a + (m_samp - m_ta) / m_dt * (m_b - m_a))) * length(m_in)
    end
    * ---- the holding window: from the clock edge to 2 reference delays past the later of the clock crossing and
    * the end of the pin's ramp; its extreme of the output towards the captured side, both ends interpolated.
    * A slow ramp releases the cell's inner latches well after its own crossing, so the window waits for its end.
    let m_win = m_samp
    if holding
      if (d2 + 2 * ref gt m_win) & (m_dc gt 0)
        let m_win = d2 + 2 * ref
      end
      let m_in = (m_ta le m_win) & (m_tb gt m_win)
      if (mean(m_in) gt 0) & (m_v0 gt -999)
        let m_x = mean(m_in * (m_a + (m_win - m_ta) / m_dt * (m_b - m_a))) * length(m_in)
        let m_pk = sgn * m_v0
        if sgn * m_x gt m_pk
          let m_pk = sgn * m_x
        end
        let m_in = (m_tb gt c1) & (m_tb le m_win)
        if mean(m_in) gt 0
          let m_y = vecmax(m_in * sgn * m_b - (1 - m_in) * 1e3)
          if m_y gt m_pk
            let m_pk = m_y
          end
        end
        let m_pk = sgn * m_pk
      end
    else
      let m_pk = 0
    end
    * ---- values relative to the measured clock crossing, taken before the plot is destroyed
    * ($&x keeps six significant digits: an absolute time of some ns would lose its sub-ps part)
    let m_ok = (m_end ge tstop * 0.9999) & (m_ck gt 0) & (m_vs gt -999) & (m_dc gt 0) & (m_v0 gt -999) & (m_pk gt -999)
    let m_hasq = m_q gt 0
    let m_x = (m_ck - tc2) * 1e12
    set s_dck = "$&m_x"
    let m_x = (m_q - m_ck) * 1e12
    set s_dq = "$&m_x"
    let m_x = (m_dc - m_ck) * 1e12
    set s_dat = "$&m_x"
    let m_x = (m_samp - m_ck) * 1e12
    set s_samp = "$&m_x"
    let m_x = (m_end - m_ck) * 1e12
    set s_end = "$&m_x"
    set s_ok = "$&m_ok"
    set s_hasq = "$&m_hasq"
    set s_vs = "$&m_vs"
    set s_v0 = "$&m_v0"
    set s_pk = "$&m_pk"
    let m_x = (m_win - m_ck) * 1e12
    set s_win = "$&m_x"
    destroy all
    * ---- judge (search.py judges every printed line again, from these printed values)
    let aborted = $s_ok eq 0
    let dq = $s_dq * 1e-12
    let gm = ($s_vs - vth) * sgn
    let init = (($s_v0 - vth) * sgn) lt 0
    let pm = pushk * ref - dq
    let goal = (gm gt 0) & init
    let push = goal & ($s_hasq eq 1) & (pm ge 0)
    if holding & (phase ge 2)
      * held: the output never reaches the threshold in the window nor crosses it later in the trial (goal), nor
      * strays past glitch x vdd from its rail in the window (pushout)
      let goal = ((($s_pk - vth) * sgn) lt 0) & init & ($s_hasq eq 0)
      let push = goal & ((($s_pk - vold_q) * sgn) le glitch * vdd)
    end
    let offps = off * 1e12
    let refps = ref * 1e12
    let pmps = pm * 1e12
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
      set s_phase = GOAL
    end
    if phase eq 4
      set s_phase = PUSHOUT
    end
    if aborted
      echo TRIAL $&i $&j $s_phase $&n off=$&offps ABORTED
      quit
    end
    if $s_hasq eq 0
      echo TRIAL $&i $&j $s_phase $&n off=$&offps ck=$s_dck dat=$s_dat v0=$s_v0 q=ABSENT samp=$s_samp vs=$s_vs gm=$&gm ref=$&refps pm=ABSENT end=$s_end pk=$s_pk win=$s_win goal=$&goal push=$&push rs=$&rs
    else
      echo TRIAL $&i $&j $s_phase $&n off=$&offps ck=$s_dck dat=$s_dat v0=$s_v0 q=$s_dq samp=$s_samp vs=$s_vs gm=$&gm ref=$&refps pm=$&pmps end=$s_end pk=$s_pk win=$s_win goal=$&goal push=$&push rs=$&rs
    end
    * ---- next step of the search
    if phase eq 0
      if goal eq 0
        echo FAILED $&i $&j REF0 the relaxed trial did not capture
        let phase = 5
      else
        let ref = dq
        let w = ref + rc + rd
        let off = w * (1 - 2 * (mode eq 3))
        let phase = 1
      end
    else
    if phase eq 1
      if goal eq 0
        echo FAILED $&i $&j REF the relaxed trial did not capture
        let phase = 5
      else
        let ref = dq
        let tol = tolrel * ref
        if tol lt tolabs
          let tol = tolabs
        end
        if tol gt tolmax
          let tol = tolmax
        end
        let tolps = tol * 1e12
        let refps = ref * 1e12
        let wps = w * 1e12
        echo REFERENCE $&i $&j ref=$&refps tol=$&tolps w=$&wps
        let phase = 2
        let k = 0
        * ---- sweep: the full window, or a guided one around the guess
        let slo = -w
        let sstep = 2 * w / (nsweep - 1)
        let scount = nsweep
        let guided = 0
        let gw = gshare
        if eguide[e] eq 1
          let gg = egg[e]
          let gp = egp[e]
          let guided = 1
          let gw = gnear
        end
        if eguide[e] eq 2
          * the neighbours' places: left (cl, cl2 before it), above (cu, cu2 above it), above-left (cd)
          let c = i * ncol + j
          let hl = 0
          let hl2 = 0
          let hu = 0
          let hu2 = 0
          let hd = 0
          if j ge 1
            let cl = c - 1
            let hl = hv[$&cl]
          end
          if j ge 2
            let cl2 = c - 2
            let hl2 = hv[$&cl2]
          end
          if i ge 1
            let cu = c - ncol
            let hu = hv[$&cu]
          end
          if i ge 2
            let cu2 = c - 2 * ncol
            let hu2 = hv[$&cu2]
          end
          if (i ge 1) & (j ge 1)
            let cd = c - ncol - 1
            let hd = hv[$&cd]
          end
          if hl & hu & hd
            let gg = hg[$&cl] + hg[$&cu] - hg[$&cd]
            let gp = hp[$&cl] + hp[$&cu] - hp[$&cd]
            let guided = 1
            let gw = gnear
          else
          if hl
            let gg = hg[$&cl]
            let gp = hp[$&cl]
            if hl2
              if hsd[$&cl] ne hsd[$&cl2]
                let share = (sd - hsd[$&cl]) / (hsd[$&cl] - hsd[$&cl2])
                let gg = hg[$&cl] + (hg[$&cl] - hg[$&cl2]) * share
                let gp = hp[$&cl] + (hp[$&cl] - hp[$&cl2]) * share
              end
            end
            let guided = 1
          else
          if hu
            let gg = hg[$&cu]
            let gp = hp[$&cu]
            if hu2
              if hsc[$&cu] ne hsc[$&cu2]
                let share = (sc - hsc[$&cu]) / (hsc[$&cu] - hsc[$&cu2])
                let gg = hg[$&cu] + (hg[$&cu] - hg[$&cu2]) * share
                let gp = hp[$&cu] + (hp[$&cu] - hp[$&cu2]) * share
              end
            end
            let guided = 1
          end
          end
          end
        end
        if guided
          let h = abs(gp - gg) / 2 + gw * w
          let slo = (gg + gp) / 2 - h
          let sstep = 2 * h / (nguide - 1)
          let scount = nguide
          let slops = slo * 1e12
          let ssteps = sstep * 1e12
          echo GUIDE $&i $&j lo=$&slops step=$&ssteps count=$&scount
        end
        let off = slo
      end
    else
    if phase eq 2
      let pgoal[$&k] = goal
      let ppush[$&k] = push
      let k = k + 1
      let off = slo + k * sstep
      if k ge scount
        * ---- brackets: exactly one change from fail to pass, for each definition
        let cg = 0
        let cp = 0
        let m = 1
        let glo = 0
        let plo = 0
        while m lt scount
          let mm = m - 1
          if pgoal[$&m] ne pgoal[$&mm]
            let cg = cg + 1
            let glo = m - 1
          end
          if ppush[$&m] ne ppush[$&mm]
            let cp = cp + 1
            let plo = m - 1
          end
          let m = m + 1
        end
        let gok = (cg eq 1) & (pgoal[0] eq 0)
        let pok = (cp eq 1) & (ppush[0] eq 0)
        let glops = (slo + glo * sstep) * 1e12
        let plops = (slo + plo * sstep) * 1e12
        let widen = guided & ((gok eq 0) | (pok eq 0))
        if widen
          echo WIDEN $&i $&j goal changes=$&cg pushout changes=$&cp
          let slo = -w
          let sstep = 2 * w / (nsweep - 1)
          let scount = nsweep
          let guided = 0
          let k = 0
          let off = slo
        else
          echo SWEEP $&i $&j goal changes=$&cg at=$&glops
          echo SWEEP $&i $&j pushout changes=$&cp at=$&plops
          * trial cap: the trials that halve the bracket under the tolerance, and a margin
          let capn = floor(ln(sstep / tol) / ln(2)) + 1
          if capn lt 0
            let capn = 0
          end
          let capn = capn + capmargin
          let phase = 3
          let n = 0
          let last = 0
          let lo = slo + glo * sstep
          let hi = lo + sstep
          let off = (lo + hi) / 2
          if gok eq 0
            echo FAILED $&i $&j GOAL no single change from fail to pass in the sweep
            let phase = 4
            let lo = slo + plo * sstep
            let hi = lo + sstep
            let off = (lo + hi) / 2
            if pok eq 0
              echo FAILED $&i $&j PUSHOUT no single change from fail to pass in the sweep
              let phase = 5
            end
          end
        end
      end
    else
    if (phase eq 3) | (phase eq 4)
      let n = n + 1
      if ((phase eq 3) & (goal eq 1)) | ((phase eq 4) & (push eq 1))
        let hi = off
        let last = 1
      else
        let lo = off
        let last = 0
      end
      let done = ((hi - lo) lt tol) & (last eq 1)
      if done
        let hips = hi * 1e12
        if phase eq 3
          echo RESULT $&i $&j goal $&hips
          let rg = hi
          let fg = 1
        else
          echo RESULT $&i $&j pushout $&hips
          let rp = hi
          let fp = 1
        end
      end
      if (done eq 0) & (n ge capn)
        echo FAILED $&i $&j $s_phase the trial cap was reached
        let done = 1
      end
      let off = (lo + hi) / 2
      if done
        let phase = phase + 1
        let n = 0
        let last = 0
        if phase eq 4
          let lo = slo + plo * sstep
          let hi = lo + sstep
          let off = (lo + hi) / 2
          if pok eq 0
            echo FAILED $&i $&j PUSHOUT no single change from fail to pass in the sweep
            let phase = 5
          end
        end
      end
    end
    end
    end
    end
  end
  let c = i * ncol + j
  let hv[$&c] = fg * fp
  let hg[$&c] = rg
  let hp[$&c] = rp
  let hsc[$&c] = sc
  let hsd[$&c] = sd
  if primed eq 1
    * the next entry's trials from time zero start from the operating point again
    let ick = 0
    foreach icnode ${ic_nodes}
      let icv = icop[ick]
      let ichi = $&icv
      let iclo = icv - ichi
      alterparam ic$&ick = {$&ichi+($&iclo)}
      let ick = ick + 1
    end
    reset
  end
  let t0 = 0
  let e = e + 1
end
echo DONE
quit
.endc
.end
