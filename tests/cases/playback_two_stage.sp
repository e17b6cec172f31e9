* sky130_fd_sc_hd__clkinv_2 into clkinv_2, arrival at the second output
* ==============================================================================
* playback_two_stage.sp : hand-written two-stage case, 0.2 ns slew, 10 fF
* ==============================================================================
.lib {models} tt
.temp 25
.option num_threads=1 reltol=1e-4

{subckt}

* ------------------------------------------------------------------------------
* Stages
* ------------------------------------------------------------------------------
vsupply vpwr 0 1.8
vground vgnd 0 0
* 0.2 ns between 20 % and 80 % is a 0.333333 ns full swing
va a vgnd pwl(0 0 0.1n 0 0.433333n 1.8 2n 1.8 2.333333n 0)
xdut  a   vgnd vgnd vpwr vpwr drv sky130_fd_sc_hd__clkinv_2
cdrive drv vgnd 10f
xnext drv vgnd vgnd vpwr vpwr nxt sky130_fd_sc_hd__clkinv_2
cnext nxt vgnd 10f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.tran 1p 4n 0 1p
.meas tran arrival_fall trig v(a) val=0.9 rise=1 targ v(nxt) val=0.9 rise=1
.meas tran arrival_rise trig v(a) val=0.9 fall=1 targ v(nxt) val=0.9 fall=1
.meas tran delay_fall   trig v(a) val=0.9 rise=1 targ v(drv) val=0.9 fall=1
.meas tran delay_rise   trig v(a) val=0.9 fall=1 targ v(drv) val=0.9 rise=1
.end
