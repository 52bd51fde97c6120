* a diode card without its area saturation current, written for the tests
.subckt  sky130_fd_pr__diode_pw2nd_05v5 a c mult=1
+ area=1 perim=1
.param  rs_int = {981*1e-12}
Dsky130_fd_pr__diode_pw2nd_05v5 a c ndiode area = {area} pj = {perim}
.model ndiode d
+ level = 3
+ jsw = 6e-016
+ n = 1.2928
+ rs = {rs_int}
.ends sky130_fd_pr__diode_pw2nd_05v5
