* second simulation: relaxed CLK to Q of sky130_fd_sc_hd__dfxtp_1 for setup_rising, tt_025C_1v80
* related_pin_transition 10 ps and constrained_pin_transition 10 ps: every edge a straight ramp of 16.667 ps.
* CLK rising edges cross 0.9 V at 0.05 ns (D at 0 V: Q is 0) and at 0.8 ns; CLK falls through 0.9 V at 0.35 ns.
* D rises through 0.9 V at 0.4 ns, 400 ps before the second CLK edge: the relaxed capture of a 1.
* Q carries 0.0005 pF. Fields filled by the test: models, netlist.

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

.param ramp={10p/0.6} tc1=0.05n tf1=0.35n tc2=0.8n
vclk clk 0 pwl(0 0 {tc1-ramp/2} 0 {tc1+ramp/2} 1.8 {tf1-ramp/2} 1.8 {tf1+ramp/2} 0 {tc2-ramp/2} 0 {tc2+ramp/2} 1.8)
vd d 0 pwl(0 0 {tc2-400p-ramp/2} 0 {tc2-400p+ramp/2} 1.8)

.tran 1p 1.8n 0 1p

.meas tran q_before find v(q) at={tc2}
.meas tran q_after find v(q) at=1.7n
.meas tran clk_to_q trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 rise=1

.control
run
quit
.endc
.end
