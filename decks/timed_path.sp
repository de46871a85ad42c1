* ugrol timed path: ${launch_cell} ff1/CLK -> ff1/Q -> ${capture_cell} ff2/D, corner ${corner}, ${definition} definition, extra load ${load} F
* Two flops, ff1's Q (n1) driving ff2's D. The launch clock (clk1) and the capture clock (clk2) are separate
* sources, so each keeps relaxed high and low phases however close the capture edge comes to the launch edge.
* For each data edge (n1 rising, then falling) two bisections: on the period P from the launch clock's crossing to
* the capture clock's (setup: ff2 holds the old value and a pass captures the new one) and on the skew S of the
* capture clock (hold: ff2 holds the new value and a pass captures the old one before the launch arrives).
* Generated from decks/timed_path.sp by ugrol.paths; values are in seconds and volts. The deck steers each
* bisection by its own verdicts; ugrol.paths judges every printed trial again.
* Phases, with a window w = ff2's reference delay + ff1's launch delay + both ramps:
*   clk1 rises at ks windows (stores x1), is high kh reference delays, low kl windows, rises (stores x2), is high
*   kh reference delays, low kl windows plus the generous span g = kd windows, then rises at t0 (launch, x3).
*   clk2 rises kd windows after clk1's first edge (ff2 stores x1), is high kh reference delays and rises again at
*   t0 + P or t0 + S (capture). d1 moves to x2 and then to x3 kd windows before clk1's second and third edges.
*   setup: x1 = x2 = old, x3 = new. hold: x1 = new, x2 = old, x3 = new.
* The second relaxed trial (P = g, S = -g) is the bracket's passing end; the BRACKET trial at the opposite sign
* must fail before the bisection starts.

* ---- circuit
.lib "${models}" ${section}
${netlists}
.temp ${temp}
.option ${options} noinit
vpwr vpwr 0 ${vdd}
vpb vpb 0 ${vdd}
vgnd vgnd 0 0
vnb vnb 0 0
* launch and capture flops, RESET_B (where a flop has one) tied to vpwr, released
${launch}
${capture}
cn1 n1 0 ${load}
cq2 q2 0 ${light}

* ---- stimulus (rewritten before every trial by alter)
vclk1 clk1 0 pwl(0 0 1 0)
vclk2 clk2 0 pwl(0 0 1 0)
vd1 d1 0 pwl(0 0 1 0)

* ---- measurements are made in .control from the saved vectors, each after a sentinel (-1 for a time, -1000
* for a voltage); a value that was not measured prints ABSENT, a transient cut short prints ABORTED.
* Line grammar (times in ps; x is the programmed P or S; lk is the launch crossing less t0; ck is the capture
* crossing less the launch crossing; dl is n1's crossing after the launch crossing; q, samp, end and stop follow
* the capture crossing; n0 is n1 and v0 is q2 as their clock edges start, vs is q2 at the sample time, gm its
* margin past vth on the passing side in V, pm = pushk x ref - q):
*   PATH PARAMS push=0|1 vdd=V vth=V vin=V load=F light=F slew=ps cap=N
*   PATH MODE EDGE TRIAL n=N x=ps lk=ps ck=ps n0=V dl=ps v0=V q=ps samp=ps vs=V gm=V pm=ps end=ps stop=ps pass=0|1
*   PATH MODE EDGE TRIAL n=N x=ps ABORTED
*   PATH MODE EDGE REFERENCE ref=ps dl=ps w=ps gen=ps tol=ps
*   PATH MODE EDGE RESULT x=ps
*   PATH MODE EDGE FAILED words
*   PATH DONE
* MODE is setup or hold, EDGE rise or fall (n1's edge), TRIAL RELAXED0, RELAXED, BRACKET or BISECT.

.control
set noaskquit
save v(clk1) v(clk2) v(d1) v(n1) v(q2)
* ---- parameters of this path
let vdd = ${vdd}
let vth = ${vth}
let vin = ${vin}
let pin = ${pin_share}
let rampk = ${rampk}
let slew = ${slew}
let quick = ${quick}
let refguess = ${refguess}
let dlguess = ${dlguess}
let tmaxk = ${tmax_share}
let tolabs = ${tolabs}
let tolrel = ${tolrel}
let pushk = ${pushk}
let push = ${push}
let capn = ${cap}
let load = ${load}
let light = ${light}
let ks = ${ks}
let kh = ${kh}
let kl = ${kl}
let kd = ${kd}
let rc = slew * rampk
let rq = quick * rampk
let slewps = slew * 1e12
echo PATH PARAMS push=$&push vdd=$&vdd vth=$&vth vin=$&vin load=$&load light=$&light slew=$&slewps cap=$&capn
let s = 0
while s lt 4
  * ---- one search: s = 0, 1 setup (n1 rising, falling), s = 2, 3 hold
  let issetup = s lt 2
  let rising = (s eq 0) | (s eq 2)
  let vnew = vdd * rising
  let vold = vdd - vnew
  let side = 2 * issetup - 1
  let sgn = (2 * rising - 1) * side
  let x1 = vnew + (vold - vnew) * issetup
  let x2 = vold
  let x3 = vnew
  if issetup
    set s_mode = setup
  else
    set s_mode = hold
  end
  if rising
    set s_edge = rise
  else
    set s_edge = fall
  end
  * a slow clock ramp adds up to half of itself to a delay: the first relaxed trial allows for all of it
  let ref = refguess + rc
  let dl = dlguess + rc
  let w = ref + dl + rc + rq
  let gen = kd * w
  let x = side * gen
  let tol = 0
  let pe = 0
  let fe = 0
  let last = 0
  let n = 0
  let phase = 0
  while phase lt 4
    * ---- one trial: clk1 edges at ta1, ta2 and t0, clk2 edges at tb1 and tb2 = t0 + x
    let high = kh * ref
    if high lt 2 * rc
      let high = 2 * rc
    end
    let ta1 = ks * w + rc
    let tf1 = ta1 + high
    let ta2 = tf1 + kl * w
    let tf2 = ta2 + high
    let t0 = tf2 + kl * w + gen
    let tb1 = ta1 + kd * w
    let tg1 = tb1 + high
    let tb2 = t0 + x
    let a3 = t0 - pin * rc
    let b2 = tb2 - pin * rc
    * the breakpoints go to alter as vectors: $&x text would keep six significant digits of an absolute time
    let pw1 = vector(22) * 0
    let pw1[2] = ta1 - pin * rc
    let pw1[4] = pw1[2] + rc
    let pw1[5] = vdd
    let pw1[6] = tf1 - (1 - pin) * rc
    let pw1[7] = vdd
    let pw1[8] = pw1[6] + rc
    let pw1[10] = ta2 - pin * rc
    let pw1[12] = pw1[10] + rc
    let pw1[13] = vdd
    let pw1[14] = tf2 - (1 - pin) * rc
    let pw1[15] = vdd
    let pw1[16] = pw1[14] + rc
    let pw1[18] = a3
    let pw1[20] = a3 + rc
    let pw1[21] = vdd
    alter @vclk1[pwl] = pw1
    let pw2 = vector(14) * 0
    let pw2[2] = tb1 - pin * rc
    let pw2[4] = pw2[2] + rc
    let pw2[5] = vdd
    let pw2[6] = tg1 - (1 - pin) * rc
    let pw2[7] = vdd
    let pw2[8] = pw2[6] + rc
    let pw2[10] = b2
    let pw2[12] = b2 + rc
    let pw2[13] = vdd
    alter @vclk2[pwl] = pw2
    let pwd = vector(10) * 0
    let pwd[1] = x1
    let pwd[2] = ta2 - kd * w
    let pwd[3] = x1
    let pwd[4] = pwd[2] + rq
    let pwd[5] = x2
    let pwd[6] = t0 - kd * w
    let pwd[7] = x2
    let pwd[8] = pwd[6] + rq
    let pwd[9] = x3
    alter @vd1[pwl] = pwd
    * the run covers the sample time and ff1's launch, however early the capture edge comes
    let tstop = tb2 + 2.5 * ref
    if t0 + 2.5 * dl gt tstop
      let tstop = t0 + 2.5 * dl
    end
    let tstop = ceil(tstop * 1e12) * 1e-12
    let tmax = tmaxk * ref
    * the transient runs one largest step past its stop time: near a us ngspice may end some ps short of it
    let trun = tstop + tmax
    destroy all
    tran $&tmax $&trun 0 $&tmax
    * ---- measurements from the saved vectors, each after its sentinel; m_ names live in the transient's plot.
    * meas would round each time to seven significant digits, a tenth of a ps at some hundred ns, so every
    * crossing and level is interpolated here between the two time points around it.
    let m_lk = -1
    let m_ck = -1
    let m_dn = -1
    let m_q = -1
    let m_n0 = -1000
    let m_v0 = -1000
    let m_vs = -1000
    let m_n = length(time)
    let m_end = time[m_n - 1]
    let m_ta = time[0,m_n-2]
    let m_tb = time[1,m_n-1]
    let m_dt = m_tb - m_ta
    let m_a = v(clk1)[0,m_n-2]
    let m_b = v(clk1)[1,m_n-1]
    let m_x = m_ta + (vin - m_a) / (m_b - m_a + (m_b eq m_a)) * m_dt
    let m_hit = (m_a lt vin) & (m_b ge vin) & (m_ta ge tf2)
    let m_lk = vecmin(m_hit * m_x + (1 - m_hit) * 1e3)
    if m_lk gt tstop
      let m_lk = -1
    end
    let m_a = v(clk2)[0,m_n-2]
    let m_b = v(clk2)[1,m_n-1]
    let m_x = m_ta + (vin - m_a) / (m_b - m_a + (m_b eq m_a)) * m_dt
    let m_hit = (m_a lt vin) & (m_b ge vin) & (m_ta ge tg1)
    let m_ck = vecmin(m_hit * m_x + (1 - m_hit) * 1e3)
    if m_ck gt tstop
      let m_ck = -1
    end
    * n1: its level as the launch edge starts, and its last crossing towards x3 after that
    let m_a = v(n1)[0,m_n-2]
    let m_b = v(n1)[1,m_n-1]
    let m_in = (m_ta le a3) & (m_tb gt a3)
    if mean(m_in) gt 0
      let m_n0 = mean(m_in * (m_a + (a3 - m_ta) / m_dt * (m_b - m_a))) * length(m_in)
    end
    let m_x = m_ta + (vth - m_a) / (m_b - m_a + (m_b eq m_a)) * m_dt
    if rising
      let m_hit = (m_a lt vth) & (m_b ge vth) & (m_x ge a3) & (m_x le tstop)
    else
      let m_hit = (m_a gt vth) & (m_b le vth) & (m_x ge a3) & (m_x le tstop)
    end
    let m_dn = vecmax(m_hit * m_x)
    if m_dn le 0
      let m_dn = -1
    end
    * q2: its level as the capture edge starts, its last crossing towards the passing side, its sample level
    let m_a = v(q2)[0,m_n-2]
    let m_b = v(q2)[1,m_n-1]
    let m_in = (m_ta le b2) & (m_tb gt b2)
    if mean(m_in) gt 0
      let m_v0 = mean(m_in * (m_a + (b2 - m_ta) / m_dt * (m_b - m_a))) * length(m_in)
    end
    let m_x = m_ta + (vth - m_a) / (m_b - m_a + (m_b eq m_a)) * m_dt
    if sgn gt 0
      let m_hit = (m_a lt vth) & (m_b ge vth) & (m_x ge b2) & (m_x le tstop)
    else
      let m_hit = (m_a gt vth) & (m_b le vth) & (m_x ge b2) & (m_x le tstop)
    end
    let m_q = vecmax(m_hit * m_x)
    if m_q le 0
      let m_q = -1
    end
    let m_samp = tb2 + 2 * ref
    if m_ck gt 0
      let m_samp = m_ck + 2 * ref
    end
    let m_in = (m_ta le m_samp) & (m_tb gt m_samp)
    if mean(m_in) gt 0
      let m_vs = mean(m_in * (m_a + (m_samp - m_ta) / m_dt * (m_b - m_a))) * length(m_in)
    end
    * ---- printed values, made relative to the measured crossings before the vectors are destroyed
    * ($&x keeps six significant digits: an absolute time of some ns would lose its sub-ps part). The margins gm
    * and pm are taken at full precision, so their printed signs are the deck's verdicts.
    * ngspice lower-cases the text of set, so each f_ flag says whether its p_ value was measured.
    set f_lk = 0
    set f_ck = 0
    set f_n0 = 0
    set f_dl = 0
    set f_v0 = 0
    set f_q = 0
    set f_vs = 0
    set s_q = -1
    set s_dl = -1
    if m_lk gt 0
      set f_lk = 1
      let m_x = (m_lk - t0) * 1e12
      set p_lk = "$&m_x"
      if m_dn gt 0
        set f_dl = 1
        let m_x = (m_dn - m_lk) * 1e12
        set p_dl = "$&m_x"
        set s_dl = "$&m_x"
      end
    end
    if m_ck gt 0
      set f_ck = 1
      let m_x = (m_ck - m_lk) * 1e12
      set p_ck = "$&m_x"
      let m_x = (m_samp - m_ck) * 1e12
      set p_samp = "$&m_x"
      let m_x = (m_end - m_ck) * 1e12
      set p_end = "$&m_x"
      let m_x = (tstop - m_ck) * 1e12
      set p_stop = "$&m_x"
      if m_q gt 0
        set f_q = 1
        let m_x = (m_q - m_ck) * 1e12
        set p_q = "$&m_x"
        set s_q = "$&m_x"
        let m_x = (pushk * ref - (m_q - m_ck)) * 1e12
        set p_pm = "$&m_x"
      end
    end
    if m_n0 gt -999
      set f_n0 = 1
      set p_n0 = "$&m_n0"
    end
    if m_v0 gt -999
      set f_v0 = 1
      set p_v0 = "$&m_v0"
    end
    if m_vs gt -999
      set f_vs = 1
      set p_vs = "$&m_vs"
      let m_x = (m_vs - vth) * sgn
      set p_gm = "$&m_x"
    end
    let m_x = m_end lt tstop
    set s_aborted = "$&m_x"
    destroy all
    * ---- the deck's verdict: every value it needs measured, Q opposite the passing side as the edge starts, the
    * goal at the sample time and, for the pushout definition past the relaxed trials, the crossing in time
    let ok = ($f_lk gt 0) & ($f_ck gt 0) & ($f_dl gt 0) & ($f_v0 gt 0) & ($f_vs gt 0)
    let verdict = 0
    if ok
      let verdict = (($p_v0 - vth) * sgn lt 0) & ($p_gm gt 0)
      if verdict & (phase lt 2)
        let verdict = $f_q gt 0
      end
      if verdict & push & (phase ge 2)
        let verdict = $f_q gt 0
        if verdict
          let verdict = $p_pm ge 0
        end
      end
    end
    * ---- one line per trial, written piece by piece
    let xps = x * 1e12
    echo -n PATH $s_mode $s_edge
    if phase eq 0
      echo -n " RELAXED0"
    end
    if phase eq 1
      echo -n " RELAXED"
    end
    if phase eq 2
      echo -n " BRACKET"
    end
    if phase eq 3
      echo -n " BISECT"
    end
    echo -n " n=$&n x=$&xps"
    if $s_aborted gt 0
      echo " ABORTED"
    else
      if $f_lk gt 0
        echo -n " lk=$p_lk"
      else
        echo -n " lk=ABSENT"
      end
      if $f_ck gt 0
        echo -n " ck=$p_ck"
      else
        echo -n " ck=ABSENT"
      end
      if $f_n0 gt 0
        echo -n " n0=$p_n0"
      else
        echo -n " n0=ABSENT"
      end
      if $f_dl gt 0
        echo -n " dl=$p_dl"
      else
        echo -n " dl=ABSENT"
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
        echo -n " vs=$p_vs gm=$p_gm"
      else
        echo -n " vs=ABSENT gm=ABSENT"
      end
      if $f_q gt 0
        echo -n " pm=$p_pm"
      else
        echo -n " pm=ABSENT"
      end
      if $f_ck gt 0
        echo -n " end=$p_end stop=$p_stop"
      else
        echo -n " end=ABSENT stop=ABSENT"
      end
      echo " pass=$&verdict"
    end
    * ---- next step of the search
    if $s_aborted gt 0
      echo PATH $s_mode $s_edge FAILED the transient stopped early
      let phase = 4
    end
    if phase eq 0
      if verdict
        * the window comes from the first relaxed trial's delays, as in decks/constraint.sp
        let ref = $s_q * 1e-12
        let dl = $s_dl * 1e-12
        let w = ref + dl + rc + rq
        let gen = kd * w
        let x = side * gen
        let phase = 1
      else
        echo PATH $s_mode $s_edge FAILED the first relaxed trial did not capture
        let phase = 4
      end
    else
    if phase eq 1
      if verdict
        let ref = $s_q * 1e-12
        let tol = tolrel * ref
        if tol lt tolabs
          let tol = tolabs
        end
        let refps = ref * 1e12
        let dlps = $s_dl
        let wps = w * 1e12
        let genps = gen * 1e12
        let tolps = tol * 1e12
        echo PATH $s_mode $s_edge REFERENCE ref=$&refps dl=$&dlps w=$&wps gen=$&genps tol=$&tolps
        let pe = x
        let fe = -x
        let x = fe
        let phase = 2
      else
        echo PATH $s_mode $s_edge FAILED the relaxed trial did not capture
        let phase = 4
      end
    else
    if phase eq 2
      if verdict
        echo PATH $s_mode $s_edge FAILED the bracket end passes: it must fail
        let phase = 4
      else
        let x = (pe + fe) / 2
        let n = 1
        let phase = 3
      end
    else
    if phase eq 3
      if verdict
        let pe = x
        let last = 1
      else
        let fe = x
        let last = 0
      end
      if (abs(pe - fe) lt tol) & last
        let xps = x * 1e12
        echo PATH $s_mode $s_edge RESULT x=$&xps
        let phase = 4
      else
        if n ge capn
          echo PATH $s_mode $s_edge FAILED the trial cap was reached
          let phase = 4
        end
      end
      let n = n + 1
      let x = (pe + fe) / 2
    end
    end
    end
    end
  end
  let s = s + 1
end
echo PATH DONE
quit
.endc
.end
