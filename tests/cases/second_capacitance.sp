* second simulation: rise_capacitance and fall_capacitance of sky130_fd_sc_hd__dfxtp_1 pin D, tt_025C_1v80
* Charge over swing. D rises at 1 ns and falls at 4 ns, each edge a straight ramp of 83.333 ps (slew 50 ps
* between 20 % and 80 %). A 0 V source in series with D carries the pin current. The charge through each edge
* is integrated from 0.1 ns before the edge to 2 ns after it; the standing current, averaged over the 0.9 ns
* that follow the window, times the window length, is removed. CLK stands at 0 V; Q carries 0.0005 pF.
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
cq q 0 0.5f

vclk clk 0 0
vsrc src 0 pwl(0 0 1n 0 1.083333n 1.8 4n 1.8 4.083333n 0)
vamm src d 0

.tran 1p 7n 0 1p

* i(vamm) is the current from the source into pin D
.meas tran q_rise integ i(vamm) from=0.9n to=3n
.meas tran i_high avg i(vamm) from=3n to=3.9n
.meas tran q_fall integ i(vamm) from=3.9n to=6n
.meas tran i_low avg i(vamm) from=6n to=6.9n
.meas tran v_high find v(d) at=3n
.meas tran v_low find v(d) at=6n

.control
run
quit
.endc
.end
