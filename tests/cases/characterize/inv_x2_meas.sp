* sable_inv_x2 delay and input charge by .meas, at 100 ps slew and 10 fF
.include models.spice
.include options.spice
.temp 25
.include {netlist}

* cell and supplies
xdut a vgnd vnb vpb vpwr y sable_inv_x2
vgnd vgnd 0 0
vnb vnb 0 0
vpb vpb 0 1.8
vpwr vpwr 0 1.8

* A rises at 1 ns and falls at 4 ns; each ramp takes 100 ps between 20% and 80%
va a 0 pwl(0 0 1n 0 1.1666667n 1.8 4n 1.8 4.1666667n 0)
cl y 0 10f

.tran 0.2p 7n 0 0.5p
.meas tran tfall trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.meas tran trise trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
.meas tran qrise integ i(va) from=1n to=1.1666667n
.meas tran qfall integ i(va) from=4n to=4.1666667n
.end
