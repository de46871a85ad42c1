* ugrol verify: ${cell} ${timing_type} ${table} on ${pin_name} to ${related_name}, corner ${corner}, ${definition} definition
* Each entry of one written constraint table is simulated again at value + d (inside) and value - d (outside),
* d = margin x tol, margin 2, tol = tolrel x reference delay held between tolabs and tolmax. Two relaxed trials
* come first; the second one's clock-to-output delay is the reference delay of the entry.
* The deck prints measured values only; ugrol.verify judges every trial from the printed lines.
* Generated from decks/verify.sp by ugrol.verify; values are in seconds and volts, printed times in ps.
* mode 1 = setup: data moves to the captured value before the second clock edge; offset = data leads clock.
* mode 2 = hold: data moves to the captured value early and leaves it after the second clock edge;
* offset = data lags clock. The first clock edge stores the opposite value, so a pass is an output that switches.
* mode 3 = removal: the pin makes one edge after the second clock edge; offset = pin lags clock. The relaxed
* trials move it a window before the edge, so that they capture; a pass (holding) leaves the output as it was.
* premove 1 (RESET_B): the pin starts at its level after the edge under test and moves away from it kd windows
* before the second clock edge, after the priming edge.
* The priming phases are those of decks/constraint.sp: the lead before the priming edge (ks windows), the clock's
* high phase (kh reference delays), its low phase (kl windows) and, in hold mode, the time data holds the captured
* value before the edge under test (kd windows); a window w is the reference delay plus both ramps.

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

* ---- measurements are made in .control, each after a sentinel (-1 for a time, -1000 for a voltage):
* a failed .measure leaves its sentinel, printed as ABSENT; a transient cut short prints ABORTED.
* Line grammar (times in ps; ck relative to the programmed clock crossing; dat, q, samp, end and stop relative to
* the measured clock crossing; v0 is Q at the start of the clock edge under test, vs is Q at the sample time):
*   VERIFY PARAMS mode=N sgn=N vdd=V vth=V vin=V load=F rows=N columns=N
*   VERIFY i j ENTRY related=ps constrained=ps value=ps
*   VERIFY i j TRIAL off=ps ck=ps dat=ps v0=V q=ps samp=ps vs=V end=ps stop=ps pk=V win=ps   (any may be ABSENT)
* pk is the output's extreme towards the captured side from the clock edge to win, 2 reference delays past the
* later of the clock crossing and the end of the pin's ramp; it is measured for holding arcs only.
*   VERIFY i j TRIAL off=ps ABORTED
*   VERIFY i j REFERENCE ref=ps tol=ps d=ps w=ps
*   VERIFY i j REFERENCE ABSENT          (a relaxed trial gave no delay; the entry ends there)
*   VERIFY DONE
* TRIAL is RELAXED0, RELAXED, INSIDE or OUTSIDE.

.control
set noaskquit
save v(${related}) v(${pin}) v(${output})
* ---- parameters of this table
let mode = ${mode}
let vdd = ${vdd}
let vold = ${vold}
let vnew = ${vnew}
let vth = ${vth}
let vin = ${vin}
let pin = ${pin_share}
let rampk = ${rampk}
let quick = ${quick}
let refguess = ${refguess}
let tmaxk = ${tmax_share}
let tolabs = ${tolabs}
let tolrel = ${tolrel}
let tolmax = ${tolmax}
let margin = ${margin}
let sgn = ${sgn}
let load = ${load}
let ks = ${ks}
let kh = ${kh}
let kl = ${kl}
let kd = ${kd}
let holding = ${holding}
let premove = ${premove}
* a trailing 0 keeps a one-value list a vector; the loops stop before it.
* written values are row-major (index_1 row, index_2 column), each in parentheses so that a negative value
* stays a value of its own.
compose slewc values ${index_1} 0
compose slewd values ${index_2} 0
compose written values ${values} 0
let ni = length(slewc) - 1
let nj = length(slewd) - 1
echo VERIFY PARAMS mode=$&mode sgn=$&sgn vdd=$&vdd vth=$&vth vin=$&vin load=$&load rows=$&ni columns=$&nj
let i = 0
while i lt ni
let j = 0
while j lt nj
  let sc = slewc[i]
  let sd = slewd[j]
  let k = i * nj + j
  let val = written[k]
  let scps = sc * 1e12
  let sdps = sd * 1e12
  let valps = val * 1e12
  echo VERIFY $&i $&j ENTRY related=$&scps constrained=$&sdps value=$&valps
  let rc = sc * rampk
  let rd = sd * rampk
  let rq = quick * rampk
  * a slow clock ramp adds up to half of itself to the delay: the first relaxed trial allows for all of it
  let ref = refguess + rc
  let w = ref + rc + rd
  let off = w * (1 - 2 * (mode eq 3))
  let tol = 0
  let d = 0
  let t = 0
  while t lt 4
    * ---- one trial at offset off: clock edges at tc1 (stores the opposite value) and tc2 (the edge under test)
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
    * the breakpoints go to alter as vectors: $&x text would keep six significant digits of an absolute time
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
    alter @vclk[pwl] = pwc
    let sh = (vnew gt vold) * pin + (vnew lt vold) * (1 - pin)
    if mode ne 2
      let td = tc2 - off * (1 - 2 * (mode eq 3))
      let d1 = td - sh * rd
      let d2 = d1 + rd
      let pwd = vector(6) * 0
      let pwd[1] = vold
      let pwd[2] = d1
      let pwd[3] = vold
      let pwd[4] = d2
      let pwd[5] = vnew
      if premove
        * the pin starts at its level after the edge and moves away kd windows before the clock edge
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
      alter @vdat[pwl] = pwd
    end
    let tstop = tstop + (d2 + 1e-11 - tstop) * (d2 + 1e-11 gt tstop)
    if holding
      let m_x = d2 + 2.5 * ref
      let tstop = tstop + (m_x - tstop) * (m_x gt tstop)
    end
    * a whole number of ps prints exactly in the tran line below 1 us; the run goes one step past it anyway
    let tstop = ceil(tstop * 1e12) * 1e-12
    let tmax = tmaxk * ref
    * the transient runs trail largest steps past its stop time, as in decks/constraint.sp: near a us ngspice may
    * end some ps short of it
    let trun = tstop + ${trail} * tmax
    destroy all
    tran $&tmax $&trun 0 $&tmax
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
    let m_end = time[m_n - 1]
    let m_ta = time[0,m_n-2]
    let m_tb = time[1,m_n-1]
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
    * ---- holding arcs: the output's extreme towards the captured side over the window
    if holding & (m_ck gt 0) & (m_dc gt 0) & (m_v0 gt -999)
      let m_win = m_samp
      if d2 + 2 * ref gt m_win
        let m_win = d2 + 2 * ref
      end
      let m_in = (m_ta le m_win) & (m_tb gt m_win)
      if mean(m_in) gt 0
        let m_x = mean(m_in * (m_a + (m_win - m_ta) / m_dt * (m_b - m_a))) * length(m_in)
        let m_pk = sgn * m_x
        if sgn * m_v0 gt m_pk
          let m_pk = sgn * m_v0
        end
        let m_in = (m_tb gt c1) & (m_tb le m_win)
        if mean(m_in) gt 0
          let m_x = vecmax(m_in * sgn * m_b - (1 - m_in) * 1e3)
          if m_x gt m_pk
            let m_pk = m_x
          end
        end
        let m_pk = sgn * m_pk
      else
        let m_win = -1
      end
    end
    * ---- printed values, made relative to the measured clock crossing before the vectors are destroyed
    * ($&x keeps six significant digits: an absolute time of some ns would lose the sub-ps part).
    * ngspice lower-cases the text of set, so each f_ flag says whether its p_ value was measured.
    set f_ck = 0
    set f_dat = 0
    set f_v0 = 0
    set f_q = 0
    set f_vs = 0
    set f_pk = 0
    set s_dq = -1
    if m_ck gt 0
      set f_ck = 1
      let m_x = (m_ck - tc2) * 1e12
      set p_ck = "$&m_x"
      let m_x = (m_samp - m_ck) * 1e12
      set p_samp = "$&m_x"
      let m_x = (m_end - m_ck) * 1e12
      set p_end = "$&m_x"
      let m_x = (tstop - m_ck) * 1e12
      set p_stop = "$&m_x"
      if m_dc gt 0
        set f_dat = 1
        let m_x = (m_dc - m_ck) * 1e12
        set p_dat = "$&m_x"
      end
      if m_q gt 0
        set f_q = 1
        let m_x = (m_q - m_ck) * 1e12
        set p_q = "$&m_x"
        let m_x = m_q - m_ck
        set s_dq = "$&m_x"
      end
    end
    if m_v0 gt -999
      set f_v0 = 1
      set p_v0 = "$&m_v0"
    end
    if m_vs gt -999
      set f_vs = 1
      set p_vs = "$&m_vs"
    end
    if (m_pk gt -999) & (m_win gt 0) & (m_ck gt 0)
      set f_pk = 1
      set p_pk = "$&m_pk"
      let m_x = (m_win - m_ck) * 1e12
      set p_win = "$&m_x"
    end
    let m_x = m_end lt tstop * 0.9999
    set s_aborted = "$&m_x"
    destroy all
    * ---- one line per trial, written piece by piece
    let offps = off * 1e12
    echo -n VERIFY $&i $&j
    if t eq 0
      echo -n " RELAXED0"
    end
    if t eq 1
      echo -n " RELAXED"
    end
    if t eq 2
      echo -n " INSIDE"
    end
    if t eq 3
      echo -n " OUTSIDE"
    end
    echo -n " off=$&offps"
    if $s_aborted gt 0
      echo " ABORTED"
    else
      if $f_ck gt 0
        echo -n " ck=$p_ck"
      else
        echo -n " ck=ABSENT"
      end
      if $f_dat gt 0
        echo -n " dat=$p_dat"
      else
        echo -n " dat=ABSENT"
      end
      if $f_v0 gt 0
        echo -n " v0=$p_v0"
      else
        echo -n " v0=ABSENT"
      end
      if $f_q gt 0
        echo -n " q=$p_q"
      else
        echo -n " q=ABSENT"
      end
      if $f_ck gt 0
        echo -n " samp=$p_samp"
      else
        echo -n " samp=ABSENT"
      end
      if $f_vs gt 0
        echo -n " vs=$p_vs"
      else
        echo -n " vs=ABSENT"
      end
      if $f_ck gt 0
        echo -n " end=$p_end stop=$p_stop"
      else
        echo -n " end=ABSENT stop=ABSENT"
      end
      if $f_pk gt 0
        echo " pk=$p_pk win=$p_win"
      else
        echo " pk=ABSENT win=ABSENT"
      end
    end
    * ---- next trial: the second relaxed trial's delay is the reference; then inside and outside
    let qok = ($f_q gt 0) & ($s_aborted eq 0)
    if t lt 2
      if qok
        let ref = $s_dq
        if t eq 0
          * as in decks/constraint.sp, the window w comes from the first relaxed trial's delay
          let w = ref + rc + rd
          let off = w * (1 - 2 * (mode eq 3))
        else
          let tol = tolrel * ref
          if tol lt tolabs
            let tol = tolabs
          end
          if tol gt tolmax
            let tol = tolmax
          end
          let d = margin * tol
          let refps = ref * 1e12
          let tolps = tol * 1e12
          let dps = d * 1e12
          let wps = w * 1e12
          echo VERIFY $&i $&j REFERENCE ref=$&refps tol=$&tolps d=$&dps w=$&wps
          let off = val + d
        end
        let t = t + 1
      else
        echo VERIFY $&i $&j REFERENCE ABSENT
        let t = 4
      end
    else
      let off = val - d
      let t = t + 1
    end
  end
  let j = j + 1
end
let i = i + 1
end
echo VERIFY DONE
quit
.endc
.end
