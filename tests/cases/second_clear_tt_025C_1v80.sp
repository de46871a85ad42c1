* second simulation: RESET_B to Q clear of sky130_fd_sc_hd__dfrtp_4, tt_025C_1v80
* input_net_transition 0.0531329 ns on RESET_B (straight ramp of 88.5548 ps, 100 % to 0 %),
* total_output_net_capacitance 0.00516502 pF on Q. CLK rises at 2 ns with D at 1.8 V, so Q stores 1, and
* stays high. D falls at 6 ns. RESET_B starts falling at 10 ns. The side state at the clear is CLK 1.8 V, D 0 V.
* The delay runs from RESET_B falling through 0.9 V to Q falling through 0.9 V; the slew from Q at 1.44 V
* to Q at 0.36 V (80 % and 20 % of 1.8 V), before the derate.
* Fields filled by the test: models, netlist.

.lib "${models}" tt
.include "${netlist}"
.temp 25
.option method=gear
vpwr vpwr 0 1.8
vpb vpb 0 1.8
vgnd vgnd 0 0
vnb vnb 0 0
xdut clk d reset_b vgnd vnb vpb vpwr q sky130_fd_sc_hd__dfrtp_4
cq q 0 5.16502f

vclk clk 0 pwl(0 0 2n 0 2.05n 1.8)
vd d 0 pwl(0 1.8 6n 1.8 6.05n 0)
vreset reset_b 0 pwl(0 1.8 10n 1.8 10.0885548n 0)

.tran 1p 14n 0 1p

.meas tran q_before_clear find v(q) at=9.9n
.meas tran clk_at_clear find v(clk) at=10n
.meas tran d_at_clear find v(d) at=10n
.meas tran q_end find v(q) at=13.9n
.meas tran clear_to_q trig v(reset_b) val=0.9 fall=1 targ v(q) val=0.9 fall=1 td=9n
.meas tran q_fall_80_20 trig v(q) val=1.44 fall=1 td=9n targ v(q) val=0.36 fall=1 td=9n

.control
run
quit
.endc
.end
