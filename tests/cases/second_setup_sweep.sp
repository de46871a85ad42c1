* second simulation: setup_rising rise_constraint of sky130_fd_sc_hd__dfxtp_1 D to CLK, tt_025C_1v80
* related_pin_transition 10 ps and constrained_pin_transition 10 ps: every edge a straight ramp of 16.667 ps.
* Seven copies of the cell share CLK. CLK rising edges cross 0.9 V at 0.05 ns (D at 0 V: each Q is 0) and at
* 0.8 ns; CLK falls through 0.9 V at 0.35 ns. In copy j (j = 0 to 6) D rises through 0.9 V first + j x 1 ps
* before the second CLK edge. Each Q carries 0.0005 pF. A copy passes when its Q lies above 0.9 V at the
* second CLK edge plus 2 x the relaxed CLK to Q delay (ref).
* Fields filled by the test: models, netlist, first_ps (the first offset), ref_ps (relaxed CLK to Q).

.lib "${models}" tt
.include "${netlist}"
.temp 25
.option method=gear
vpwr vpwr 0 1.8
vpb vpb 0 1.8
vgnd vgnd 0 0
vnb vnb 0 0

.param first=${first_ps}p ref=${ref_ps}p
.param ramp={10p/0.6} tc1=0.05n tf1=0.35n tc2=0.8n tsamp={tc2+2*ref}
vclk clk 0 pwl(0 0 {tc1-ramp/2} 0 {tc1+ramp/2} 1.8 {tf1-ramp/2} 1.8 {tf1+ramp/2} 0 {tc2-ramp/2} 0 {tc2+ramp/2} 1.8)

x0 clk d0 vgnd vnb vpb vpwr q0 sky130_fd_sc_hd__dfxtp_1
c0 q0 0 0.5f
vd0 d0 0 pwl(0 0 {tc2-first-ramp/2} 0 {tc2-first+ramp/2} 1.8)
x1 clk d1 vgnd vnb vpb vpwr q1 sky130_fd_sc_hd__dfxtp_1
c1 q1 0 0.5f
vd1 d1 0 pwl(0 0 {tc2-(first+1p)-ramp/2} 0 {tc2-(first+1p)+ramp/2} 1.8)
x2 clk d2 vgnd vnb vpb vpwr q2 sky130_fd_sc_hd__dfxtp_1
c2 q2 0 0.5f
vd2 d2 0 pwl(0 0 {tc2-(first+2p)-ramp/2} 0 {tc2-(first+2p)+ramp/2} 1.8)
x3 clk d3 vgnd vnb vpb vpwr q3 sky130_fd_sc_hd__dfxtp_1
c3 q3 0 0.5f
vd3 d3 0 pwl(0 0 {tc2-(first+3p)-ramp/2} 0 {tc2-(first+3p)+ramp/2} 1.8)
x4 clk d4 vgnd vnb vpb vpwr q4 sky130_fd_sc_hd__dfxtp_1
c4 q4 0 0.5f
vd4 d4 0 pwl(0 0 {tc2-(first+4p)-ramp/2} 0 {tc2-(first+4p)+ramp/2} 1.8)
x5 clk d5 vgnd vnb vpb vpwr q5 sky130_fd_sc_hd__dfxtp_1
c5 q5 0 0.5f
vd5 d5 0 pwl(0 0 {tc2-(first+5p)-ramp/2} 0 {tc2-(first+5p)+ramp/2} 1.8)
x6 clk d6 vgnd vnb vpb vpwr q6 sky130_fd_sc_hd__dfxtp_1
c6 q6 0 0.5f
vd6 d6 0 pwl(0 0 {tc2-(first+6p)-ramp/2} 0 {tc2-(first+6p)+ramp/2} 1.8)

.tran 1p {tsamp+10p} 0 1p

.meas tran clk_at when v(clk)=0.9 rise=2
.meas tran d_at_0 when v(d0)=0.9 rise=1
.meas tran d_at_1 when v(d1)=0.9 rise=1
.meas tran d_at_2 when v(d2)=0.9 rise=1
.meas tran d_at_3 when v(d3)=0.9 rise=1
.meas tran d_at_4 when v(d4)=0.9 rise=1
.meas tran d_at_5 when v(d5)=0.9 rise=1
.meas tran d_at_6 when v(d6)=0.9 rise=1
.meas tran q_before_0 find v(q0) at={tc2}
.meas tran q_before_1 find v(q1) at={tc2}
.meas tran q_before_2 find v(q2) at={tc2}
.meas tran q_before_3 find v(q3) at={tc2}
.meas tran q_before_4 find v(q4) at={tc2}
.meas tran q_before_5 find v(q5) at={tc2}
.meas tran q_before_6 find v(q6) at={tc2}
.meas tran q_sample_0 find v(q0) at={tsamp}
.meas tran q_sample_1 find v(q1) at={tsamp}
.meas tran q_sample_2 find v(q2) at={tsamp}
.meas tran q_sample_3 find v(q3) at={tsamp}
.meas tran q_sample_4 find v(q4) at={tsamp}
.meas tran q_sample_5 find v(q5) at={tsamp}
.meas tran q_sample_6 find v(q6) at={tsamp}

.control
run
quit
.endc
.end
