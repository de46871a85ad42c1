* second simulation: CLK to Q of sky130_fd_sc_hd__dfxtp_1 at the setup_rising goal offset, tt_025C_1v80
* related_pin_transition 10 ps and constrained_pin_transition 10 ps: every edge a straight ramp of 16.667 ps.
* The priming is that of a constraint search trial. CLK rises through 0.9 V at tc1 = ks x w + ramp (D at 0 V: Q
* is 0), falls through 0.9 V kh x ref later and rises again at tc2, kl x w after that. D rises through 0.9 V
* off before tc2. Q carries 0.0005 pF. The run goes on to 4 x ref after tc2, past the search's 2.5 x ref, so a
* late capture still shows its crossing.
* Fields filled by the test: models, netlist, ref_ps (reference delay), window_ps (w), ks, kh, kl, off_ps.

.lib "${models}" tt
.include "${netlist}"
.temp 25
.option method=gear
vpwr vpwr 0 1.8
vpb vpb 0 1.8
vgnd vgnd 0 0
vnb vnb 0 0
xdut clk d vgnd vnb vpb vpwr q sky130_fd_sc_hd__dfxtp_1
cq q 0 0.5f

.param ref=${ref_ps}p w=${window_ps}p off=${off_ps}p ramp={10p/0.6}
.param tc1={${ks}*w+ramp} tf1={tc1+${kh}*ref} tc2={tf1+${kl}*w} td={tc2-off}
.param tstop={tc2+4*ref}
vclk clk 0 pwl(0 0 {tc1-ramp/2} 0 {tc1+ramp/2} 1.8 {tf1-ramp/2} 1.8 {tf1+ramp/2} 0 {tc2-ramp/2} 0 {tc2+ramp/2} 1.8)
vd d 0 pwl(0 0 {td-ramp/2} 0 {td+ramp/2} 1.8)

.tran 1p {tstop} 0 1p

.meas tran offset trig v(d) val=0.9 rise=1 targ v(clk) val=0.9 rise=2
.meas tran q_before find v(q) at={tc2-ramp/2}
.meas tran clk_to_q trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 td={tc2-ramp/2} rise=1
.meas tran clk_to_q_last trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 td={tc2-ramp/2} rise=last

.control
run
quit
.endc
.end
