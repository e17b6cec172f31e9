* sky130_fd_sc_hd__clkinv_2 driver 50 % crossing on a clkinv_2 and on linear loads
* ==============================================================================
* receiver_linear.sp : hand-written receiver case, 1.0 ns driver input slew
* ==============================================================================
.lib {models} tt
.temp 25
.option num_threads=1 reltol=1e-4

{subckt}

* ------------------------------------------------------------------------------
* Drivers and loads
* ------------------------------------------------------------------------------
.param load=2.0e-15
vsupply vpwr 0 1.8
vground vgnd 0 0
* 1.0 ns between 20 % and 80 % is a 1.666667 ns full swing
va a vgnd pwl(0 0 0.1n 0 1.766667n 1.8 3n 1.8 4.666667n 0)
xdrv  a   vgnd vgnd vpwr vpwr drv sky130_fd_sc_hd__clkinv_2
xrcv  drv vgnd vgnd vpwr vpwr out sky130_fd_sc_hd__clkinv_2
xlin  a   vgnd vgnd vpwr vpwr lin sky130_fd_sc_hd__clkinv_2
cload lin vgnd 'load'

* ------------------------------------------------------------------------------
* Points
* ------------------------------------------------------------------------------
.control
set noaskquit
* point 0, 2.0 fF
alterparam load=2.0e-15
reset
tran 1p 6n 0 1p
let cl_p0 = @cload[capacitance]
print cl_p0
meas tran lin_fall_p0 trig v(a) val=0.9 rise=1 targ v(lin) val=0.9 fall=1
meas tran lin_rise_p0 trig v(a) val=0.9 fall=1 targ v(lin) val=0.9 rise=1
meas tran rcv_fall trig v(a) val=0.9 rise=1 targ v(drv) val=0.9 fall=1
meas tran rcv_rise trig v(a) val=0.9 fall=1 targ v(drv) val=0.9 rise=1
meas tran slew_fall trig v(drv) val=1.44 fall=1 targ v(drv) val=0.36 fall=1
meas tran slew_rise trig v(drv) val=0.36 rise=1 targ v(drv) val=1.44 rise=1
* point 1, 2.5 fF
alterparam load=2.5e-15
reset
tran 1p 6n 0 1p
let cl_p1 = @cload[capacitance]
print cl_p1
meas tran lin_fall_p1 trig v(a) val=0.9 rise=1 targ v(lin) val=0.9 fall=1
meas tran lin_rise_p1 trig v(a) val=0.9 fall=1 targ v(lin) val=0.9 rise=1
* point 2, 3.0 fF
alterparam load=3.0e-15
reset
tran 1p 6n 0 1p
let cl_p2 = @cload[capacitance]
print cl_p2
meas tran lin_fall_p2 trig v(a) val=0.9 rise=1 targ v(lin) val=0.9 fall=1
meas tran lin_rise_p2 trig v(a) val=0.9 fall=1 targ v(lin) val=0.9 rise=1
* point 3, 3.5 fF
alterparam load=3.5e-15
reset
tran 1p 6n 0 1p
let cl_p3 = @cload[capacitance]
print cl_p3
meas tran lin_fall_p3 trig v(a) val=0.9 rise=1 targ v(lin) val=0.9 fall=1
meas tran lin_rise_p3 trig v(a) val=0.9 fall=1 targ v(lin) val=0.9 rise=1
* point 4, 4.0 fF
alterparam load=4.0e-15
reset
tran 1p 6n 0 1p
let cl_p4 = @cload[capacitance]
print cl_p4
meas tran lin_fall_p4 trig v(a) val=0.9 rise=1 targ v(lin) val=0.9 fall=1
meas tran lin_rise_p4 trig v(a) val=0.9 fall=1 targ v(lin) val=0.9 rise=1
* point 5, 4.5 fF
alterparam load=4.5e-15
reset
tran 1p 6n 0 1p
let cl_p5 = @cload[capacitance]
print cl_p5
meas tran lin_fall_p5 trig v(a) val=0.9 rise=1 targ v(lin) val=0.9 fall=1
meas tran lin_rise_p5 trig v(a) val=0.9 fall=1 targ v(lin) val=0.9 rise=1
* point 6, 5.0 fF
alterparam load=5.0e-15
reset
tran 1p 6n 0 1p
let cl_p6 = @cload[capacitance]
print cl_p6
meas tran lin_fall_p6 trig v(a) val=0.9 rise=1 targ v(lin) val=0.9 fall=1
meas tran lin_rise_p6 trig v(a) val=0.9 fall=1 targ v(lin) val=0.9 rise=1
* point 7, 5.5 fF
alterparam load=5.5e-15
reset
tran 1p 6n 0 1p
let cl_p7 = @cload[capacitance]
print cl_p7
meas tran lin_fall_p7 trig v(a) val=0.9 rise=1 targ v(lin) val=0.9 fall=1
meas tran lin_rise_p7 trig v(a) val=0.9 fall=1 targ v(lin) val=0.9 rise=1
* point 8, 6.0 fF
alterparam load=6.0e-15
reset
tran 1p 6n 0 1p
let cl_p8 = @cload[capacitance]
print cl_p8
meas tran lin_fall_p8 trig v(a) val=0.9 rise=1 targ v(lin) val=0.9 fall=1
meas tran lin_rise_p8 trig v(a) val=0.9 fall=1 targ v(lin) val=0.9 rise=1
.endc
.end
