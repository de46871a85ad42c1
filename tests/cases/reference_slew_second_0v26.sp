* second simulation: stage 3 slews of a sky130_fd_sc_hd__inv_2 chain of 4, tt 25 C 0.26 V
* Every stage output carries the next stage's input and 5 fF. Input a ramps 0 to 0.26 V in 100 ns from
* 0.1 us (stage 3 falls) and back from 20.1 ms (stage 3 rises); the run stops at 40 ms. Slews between
* 20 % (0.052 V) and 80 % (0.208 V), slew_derate_from_library 1. Fields filled by the test: models, netlist.

.lib "${models}" tt
.include "${netlist}"
.temp 25
.option method=gear
vpwr vpwr 0 0.26
vpb vpb 0 0.26
vgnd vgnd 0 0
vnb vnb 0 0
xs1 a vgnd vnb vpb vpwr n1 sky130_fd_sc_hd__inv_2
xs2 n1 vgnd vnb vpb vpwr n2 sky130_fd_sc_hd__inv_2
xs3 n2 vgnd vnb vpb vpwr n3 sky130_fd_sc_hd__inv_2
xs4 n3 vgnd vnb vpb vpwr n4 sky130_fd_sc_hd__inv_2
c1 n1 0 5f
c2 n2 0 5f
c3 n3 0 5f
c4 n4 0 5f

va a 0 pwl(0 0 0.1u 0 0.2u 0.26 20.1m 0.26 20.2m 0)

.tran 0.1u 40m 0 2u

.meas tran fall_transition trig v(n3) val=0.208 fall=1 targ v(n3) val=0.052 fall=1
.meas tran rise_transition trig v(n3) val=0.052 rise=1 targ v(n3) val=0.208 rise=1
.meas tran v_low find v(n3) at=20m
.meas tran v_high find v(n3) at=39.9m

.control
run
quit
.endc
.end
