* second simulation: the relaxed CLK to Q of sky130_fd_sc_hd__dfxtp_1 behind a 1 ns CLK high pulse, tt_025C_1v80
* The same edges as pulse_clk_high_sweep.sp: CLK transition 10 ps (ramps of 16.667 ps), CLK rising through 0.9 V
* at 0.1 ns and falling at 3 ns, D moving at 4 ns, then one high pulse from 6 ns, 1 ns wide. Copy 1 moves D from
* 0 V to 1.8 V (Q rises at the pulse), copy 0 from 1.8 V to 0 V (Q falls). Each Q carries 0.0005 pF.
* Fields filled by the test: models, netlist.

.lib "${models}" tt
.include "${netlist}"
.temp 25
.option method=gear
vpwr vpwr 0 1.8
vpb vpb 0 1.8
vgnd vgnd 0 0
vnb vnb 0 0

.param ramp={10p/0.6} tc1=0.1n tf1=3n td=4n tp=6n wide=1n
vclk clk 0 pwl(0 0 {tc1-ramp/2} 0 {tc1+ramp/2} 1.8 {tf1-ramp/2} 1.8 {tf1+ramp/2} 0 {tp-ramp/2} 0 {tp+ramp/2} 1.8 {tp+wide-ramp/2} 1.8 {tp+wide+ramp/2} 0)
vd1 d1 0 pwl(0 0 {td-ramp/2} 0 {td+ramp/2} 1.8)
vd0 d0 0 pwl(0 1.8 {td-ramp/2} 1.8 {td+ramp/2} 0)
x1 clk d1 vgnd vnb vpb vpwr q1 sky130_fd_sc_hd__dfxtp_1
c1 q1 0 0.5f
x0 clk d0 vgnd vnb vpb vpwr q0 sky130_fd_sc_hd__dfxtp_1
c0 q0 0 0.5f

.tran 1p {tp+wide+0.5n} 0 5p

.meas tran q_before_1 find v(q1) at={tp-ramp}
.meas tran q_before_0 find v(q0) at={tp-ramp}
.meas tran clk_to_q_1 trig v(clk) val=0.9 rise=2 targ v(q1) val=0.9 td=5n rise=1
.meas tran clk_to_q_0 trig v(clk) val=0.9 rise=2 targ v(q0) val=0.9 td=5n fall=1
.meas tran q_after_1 find v(q1) at={tp+wide}
.meas tran q_after_0 find v(q0) at={tp+wide}

.control
run
quit
.endc
.end
