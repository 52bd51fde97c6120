* SABLE stack factor cross-check on a NAND2

* sable.sizing copies this deck to its run folder and writes sky130_tt.spice
* (the tt section of the kit's combined library) and check_params.spice (pn and
* fs) there. The deck shares no cell with the sizing decks, and its input is an
* ideal ramp rather than an FO4 edge.
.include sky130_tt.spice
.include check_params.spice
.include options.spice
.temp 25

* X1 inverter
.subckt check_inv a y vdd
Xn y a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={0.42*pn} l=0.15
.ends

* four X1 inverters, each loaded by four more
.subckt check_fo4 a vdd
X1 a y1 vdd check_inv
X2 a y2 vdd check_inv
X3 a y3 vdd check_inv
X4 a y4 vdd check_inv
X11 y1 z vdd check_inv
X12 y1 z vdd check_inv
X13 y1 z vdd check_inv
X14 y1 z vdd check_inv
X21 y2 z vdd check_inv
X22 y2 z vdd check_inv
X23 y2 z vdd check_inv
X24 y2 z vdd check_inv
X31 y3 z vdd check_inv
X32 y3 z vdd check_inv
X33 y3 z vdd check_inv
X34 y3 z vdd check_inv
X41 y4 z vdd check_inv
X42 y4 z vdd check_inv
X43 y4 z vdd check_inv
X44 y4 z vdd check_inv
.ends

* NAND2 with nfets of width w, input a next to the output
.subckt check_nand2 a b y vdd w=0.42
Xn1 y a n1 0 sky130_fd_pr__nfet_01v8 w={w} l=0.15
Xn2 n1 b 0 0 sky130_fd_pr__nfet_01v8 w={w} l=0.15
Xp1 y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={0.42*pn} l=0.15
Xp2 y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w={0.42*pn} l=0.15
.ends

Vdd vdd 0 1.8

* ramp the input over 160 ps from 0 to 1.8 V, about as slow as an FO4 edge
Vin in 0 PWL(0 0 50p 0 210p 1.8)

* time the X1 inverter
Xref in ref vdd check_inv
Xref_load ref vdd check_fo4

* switch each input of a NAND2 at the stack factor, the other on
Xout_a in vdd out_a vdd check_nand2 w={0.42*fs}
Xout_a_load out_a vdd check_fo4
Xout_b vdd in out_b vdd check_nand2 w={0.42*fs}
Xout_b_load out_b vdd check_fo4

* repeat at twice the stack factor
Xdouble_a in vdd double_a vdd check_nand2 w={0.84*fs}
Xdouble_a_load double_a vdd check_fo4
Xdouble_b vdd in double_b vdd check_nand2 w={0.84*fs}
Xdouble_b_load double_b vdd check_fo4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1p 500p
wrdata stack_check.txt v(in) v(ref) v(out_a) v(out_b) v(double_a) v(double_b)
.endc
.end
