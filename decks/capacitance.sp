* ugrol pin capacitance: ${cell} pin ${pin}, corner ${corner}
* Charge over swing: the charge that the pin's ideal source delivers through one edge and its settling,
* less the standing current, divided by the supply. Rising edge: rise_capacitance; falling: fall_capacitance.
* The other inputs stand at the levels given; the output carries ${load} F.
* Generated from decks/capacitance.sp by ugrol.characterise; values are in seconds, farads and volts.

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
${loads}

* ---- stimulus: the pin rises at t1 and falls at t2; the others stand still
vpin ${node} 0 pwl(0 0 ${r1} 0 ${r1e} ${vdd} ${f1} ${vdd} ${f1e} 0)
${others}

* ---- measurements, each after a sentinel: a failed .measure prints ABSENT

.control
set noaskquit
save i(vpin) v(${node})
tran ${tmax} ${tstop} 0 ${tmax}
let qr = 1
let qf = -1
let isr = 0
let isf = 0
meas tran isr find i(vpin) at=${w1}
meas tran isf find i(vpin) at=${w2}
meas tran qr integ i(vpin) from=${r1} to=${w1}
meas tran qf integ i(vpin) from=${f1} to=${w2}
let tend = time[length(time) - 1]
if tend lt ${tstop} * 0.9999
  echo CAP ABORTED
  quit
end
if (qr eq 1) | (qf eq -1)
  echo CAP ABSENT
  quit
end
* the source's current flows into its + node: charge into the pin is its negative
let crise = -(qr - isr * (${w1} - ${r1})) / ${vdd}
let cfall = (qf - isf * (${w2} - ${f1})) / ${vdd}
let crf = crise * 1e15
let cff = cfall * 1e15
echo CAP rise_capacitance=$&crf fall_capacitance=$&cff
echo DONE
quit
.endc
.end
