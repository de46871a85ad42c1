* plain capture check: ${cell} at ${vdd} V and ${temp} C, phases of ${phase} s
* Written apart from decks/capture.sp: each input through two sky130_fd_sc_hd__inv_2, one more on the output.
.lib "${models}" tt
.include "${netlist}"
.include "${inverter}"
.temp ${temp}
vpwr vpwr 0 ${vdd}
vpb vpb 0 ${vdd}
vgnd vgnd 0 0
vnb vnb 0 0
xclk1 clk_in vgnd vnb vpb vpwr clk_mid sky130_fd_sc_hd__inv_2
xclk2 clk_mid vgnd vnb vpb vpwr clk sky130_fd_sc_hd__inv_2
xd1 d_in vgnd vnb vpb vpwr d_mid sky130_fd_sc_hd__inv_2
xd2 d_mid vgnd vnb vpb vpwr d sky130_fd_sc_hd__inv_2
xr1 r_in vgnd vnb vpb vpwr r_mid sky130_fd_sc_hd__inv_2
xr2 r_mid vgnd vnb vpb vpwr reset_b sky130_fd_sc_hd__inv_2
${dut}
xout q vgnd vnb vpb vpwr q_load sky130_fd_sc_hd__inv_2

* clear for one phase, then capture 1, 0, 1 at the clock's rises at 2, 4 and 6 phases
vr r_in 0 pwl(0 0 ${t1} 0 ${t1r} ${vdd})
vclk clk_in 0 pwl(0 0 ${t2} 0 ${t2r} ${vdd} ${t3} ${vdd} ${t3r} 0 ${t4} 0 ${t4r} ${vdd} ${t5} ${vdd} ${t5r} 0 ${t6} 0 ${t6r} ${vdd})
vd d_in 0 pwl(0 ${vdd} ${t25} ${vdd} ${t25r} 0 ${t45} 0 ${t45r} ${vdd})

.tran ${step} ${t7} 0 ${step}
.meas tran q_clear find v(q) at=${t1}
.meas tran q_one find v(q) at=${t4}
.meas tran q_zero find v(q) at=${t6}
.meas tran q_end find v(q) at=${t7e}
.end
