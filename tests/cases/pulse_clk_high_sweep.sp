* second simulation: min_pulse_width rise_constraint (CLK high pulse) of sky130_fd_sc_hd__dfxtp_1, tt_025C_1v80
* CLK transition 10 ps: every CLK edge a straight ramp of 16.667 ps, crossing 0.9 V at its middle.
* Seven copies share D and have a CLK each. Each CLK rises through 0.9 V at 0.1 ns, which stores D's first
* level, falls at 3 ns and stays low; D moves to its second level at 4 ns. At 6 ns copy j (j = 0 to 6) gets one
* high pulse whose 0.9 V crossings lie first + j x 1 ps apart. Each Q carries 0.0005 pF. A copy passes when its Q
* lies past 0.9 V on the side of D's second level at the pulse's falling crossing plus 2 x ref.
* Fields filled by the test: models, netlist, dold and dnew (D's levels in V), first_ps, ref_ps (the relaxed
* CLK to Q of the same change, from pulse_clk_high_reference.sp).

.lib "${models}" tt
.include "${netlist}"
.temp 25
.option method=gear
vpwr vpwr 0 1.8
vpb vpb 0 1.8
vgnd vgnd 0 0
vnb vnb 0 0

.param first=${first_ps}p ref=${ref_ps}p
.param ramp={10p/0.6} tc1=0.1n tf1=3n td=4n tp=6n
vd d 0 pwl(0 ${dold} {td-ramp/2} ${dold} {td+ramp/2} ${dnew})
vclk0 clk0 0 pwl(0 0 {tc1-ramp/2} 0 {tc1+ramp/2} 1.8 {tf1-ramp/2} 1.8 {tf1+ramp/2} 0 {tp-ramp/2} 0 {tp+ramp/2} 1.8 {tp+first-ramp/2} 1.8 {tp+first+ramp/2} 0)
x0 clk0 d vgnd vnb vpb vpwr q0 sky130_fd_sc_hd__dfxtp_1
c0 q0 0 0.5f
vclk1 clk1 0 pwl(0 0 {tc1-ramp/2} 0 {tc1+ramp/2} 1.8 {tf1-ramp/2} 1.8 {tf1+ramp/2} 0 {tp-ramp/2} 0 {tp+ramp/2} 1.8 {tp+(first+1p)-ramp/2} 1.8 {tp+(first+1p)+ramp/2} 0)
x1 clk1 d vgnd vnb vpb vpwr q1 sky130_fd_sc_hd__dfxtp_1
c1 q1 0 0.5f
vclk2 clk2 0 pwl(0 0 {tc1-ramp/2} 0 {tc1+ramp/2} 1.8 {tf1-ramp/2} 1.8 {tf1+ramp/2} 0 {tp-ramp/2} 0 {tp+ramp/2} 1.8 {tp+(first+2p)-ramp/2} 1.8 {tp+(first+2p)+ramp/2} 0)
x2 clk2 d vgnd vnb vpb vpwr q2 sky130_fd_sc_hd__dfxtp_1
c2 q2 0 0.5f
vclk3 clk3 0 pwl(0 0 {tc1-ramp/2} 0 {tc1+ramp/2} 1.8 {tf1-ramp/2} 1.8 {tf1+ramp/2} 0 {tp-ramp/2} 0 {tp+ramp/2} 1.8 {tp+(first+3p)-ramp/2} 1.8 {tp+(first+3p)+ramp/2} 0)
x3 clk3 d vgnd vnb vpb vpwr q3 sky130_fd_sc_hd__dfxtp_1
c3 q3 0 0.5f
vclk4 clk4 0 pwl(0 0 {tc1-ramp/2} 0 {tc1+ramp/2} 1.8 {tf1-ramp/2} 1.8 {tf1+ramp/2} 0 {tp-ramp/2} 0 {tp+ramp/2} 1.8 {tp+(first+4p)-ramp/2} 1.8 {tp+(first+4p)+ramp/2} 0)
x4 clk4 d vgnd vnb vpb vpwr q4 sky130_fd_sc_hd__dfxtp_1
c4 q4 0 0.5f
vclk5 clk5 0 pwl(0 0 {tc1-ramp/2} 0 {tc1+ramp/2} 1.8 {tf1-ramp/2} 1.8 {tf1+ramp/2} 0 {tp-ramp/2} 0 {tp+ramp/2} 1.8 {tp+(first+5p)-ramp/2} 1.8 {tp+(first+5p)+ramp/2} 0)
x5 clk5 d vgnd vnb vpb vpwr q5 sky130_fd_sc_hd__dfxtp_1
c5 q5 0 0.5f
vclk6 clk6 0 pwl(0 0 {tc1-ramp/2} 0 {tc1+ramp/2} 1.8 {tf1-ramp/2} 1.8 {tf1+ramp/2} 0 {tp-ramp/2} 0 {tp+ramp/2} 1.8 {tp+(first+6p)-ramp/2} 1.8 {tp+(first+6p)+ramp/2} 0)
x6 clk6 d vgnd vnb vpb vpwr q6 sky130_fd_sc_hd__dfxtp_1
c6 q6 0 0.5f

.tran 1p {tp+first+10p+2*ref+20p} 0 5p

.meas tran lead_0 when v(clk0)=0.9 rise=2
.meas tran lead_1 when v(clk1)=0.9 rise=2
.meas tran lead_2 when v(clk2)=0.9 rise=2
.meas tran lead_3 when v(clk3)=0.9 rise=2
.meas tran lead_4 when v(clk4)=0.9 rise=2
.meas tran lead_5 when v(clk5)=0.9 rise=2
.meas tran lead_6 when v(clk6)=0.9 rise=2
.meas tran trail_0 when v(clk0)=0.9 fall=2
.meas tran trail_1 when v(clk1)=0.9 fall=2
.meas tran trail_2 when v(clk2)=0.9 fall=2
.meas tran trail_3 when v(clk3)=0.9 fall=2
.meas tran trail_4 when v(clk4)=0.9 fall=2
.meas tran trail_5 when v(clk5)=0.9 fall=2
.meas tran trail_6 when v(clk6)=0.9 fall=2
.meas tran q_before_0 find v(q0) at={tp-ramp}
.meas tran q_before_1 find v(q1) at={tp-ramp}
.meas tran q_before_2 find v(q2) at={tp-ramp}
.meas tran q_before_3 find v(q3) at={tp-ramp}
.meas tran q_before_4 find v(q4) at={tp-ramp}
.meas tran q_before_5 find v(q5) at={tp-ramp}
.meas tran q_before_6 find v(q6) at={tp-ramp}
.meas tran q_sample_0 find v(q0) at={tp+first+2*ref}
.meas tran q_sample_1 find v(q1) at={tp+(first+1p)+2*ref}
.meas tran q_sample_2 find v(q2) at={tp+(first+2p)+2*ref}
.meas tran q_sample_3 find v(q3) at={tp+(first+3p)+2*ref}
.meas tran q_sample_4 find v(q4) at={tp+(first+4p)+2*ref}
.meas tran q_sample_5 find v(q5) at={tp+(first+5p)+2*ref}
.meas tran q_sample_6 find v(q6) at={tp+(first+6p)+2*ref}

.control
run
quit
.endc
.end
