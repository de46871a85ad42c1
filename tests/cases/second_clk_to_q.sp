* second simulation: CLK to Q of sky130_fd_sc_hd__dfxtp_1, tt_025C_1v80
* input_net_transition 0.0531329 ns on CLK (straight ramp of 88.555 ps, 0 % to 100 %),
* total_output_net_capacitance 0.00343455 pF on Q. CLK rising edges cross 0.9 V at 1 ns, 3 ns and 5 ns.
* D is 0 V at the first edge, 1.8 V at the second (Q rises) and 0 V at the third (Q falls).
* Delays are from CLK rising through 0.9 V to Q crossing 0.9 V. Each target counts its crossings from 0.5 ns
* before its clock edge: the operating point may leave Q at 1.8 V, so Q may fall at the first edge.
* Fields filled by the test: models, netlist.

.lib "${models}" tt
.include "${netlist}"
.temp 25
.option method=gear
vpwr vpwr 0 1.8
vpb vpb 0 1.8
vgnd vgnd 0 0
vnb vnb 0 0
xdut clk d vgnd vnb vpb vpwr q sky130_fd_sc_hd__dfxtp_1
cq q 0 3.43455f

.param ramp=88.5548p
vclk clk 0 pwl(0 0 {1n-ramp/2} 0 {1n+ramp/2} 1.8 {2n-ramp/2} 1.8 {2n+ramp/2} 0
+ {3n-ramp/2} 0 {3n+ramp/2} 1.8 {4n-ramp/2} 1.8 {4n+ramp/2} 0
+ {5n-ramp/2} 0 {5n+ramp/2} 1.8 {6n-ramp/2} 1.8 {6n+ramp/2} 0)
vd d 0 pwl(0 0 2n 0 2.05n 1.8 4n 1.8 4.05n 0)

.tran 1p 6n 0 1p

.meas tran q_before_second find v(q) at=2.9n
.meas tran q_after_second find v(q) at=3.9n
.meas tran q_before_third find v(q) at=4.9n
.meas tran q_after_third find v(q) at=5.9n
.meas tran clk_to_q_rise trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 rise=1 td=2.5n
.meas tran clk_to_q_fall trig v(clk) val=0.9 rise=3 targ v(q) val=0.9 fall=1 td=4.5n

.control
run
quit
.endc
.end
