* SABLE sizing cells

* Every cell reads the global parameters wn (X1 nfet width), pn (P/N ratio) and
* fs (stack factor), all widths in um as the kit's models expect.

* X1 inverter in parallel copies
* ngspice drops an m on an instance of a subcircuit of our own, so the count
* is passed down as copies to the m of the kit's devices.
.subckt sizing_inv in out vdd copies=1
Xn out in 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 m={copies}
Xp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wn*pn} l=0.15 m={copies}
.ends

* FO4 driver of a gate input
* The 15 side inverters and the gate under test make a load of 16 X1 inputs
* for the driver of size 4, so the input edge is that of an FO4 stage.
.subckt sizing_drive src in vdd
Xpre src pre vdd sizing_inv
Xdrv pre in vdd sizing_inv copies=4
Xside in side vdd sizing_inv copies=15
Xside_load side side_out vdd sizing_inv copies=60
.ends

* FO4 load of a gate output
* The load inverters drive their own FO4 load, so their Miller charge is real.
.subckt sizing_load out vdd
Xload out next vdd sizing_inv copies=4
Xnext next far vdd sizing_inv copies=16
.ends

* NAND2 with input a1 next to the output
.subckt sizing_nand2 a1 a2 out vdd
Xn1 out a1 n1 0 sky130_fd_pr__nfet_01v8 w={wn*fs} l=0.15
Xn2 n1 a2 0 0 sky130_fd_pr__nfet_01v8 w={wn*fs} l=0.15
Xp1 out a1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wn*pn} l=0.15
Xp2 out a2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wn*pn} l=0.15
.ends

* NAND3 with input a1 next to the output
.subckt sizing_nand3 a1 a2 a3 out vdd
Xn1 out a1 n1 0 sky130_fd_pr__nfet_01v8 w={wn*fs} l=0.15
Xn2 n1 a2 n2 0 sky130_fd_pr__nfet_01v8 w={wn*fs} l=0.15
Xn3 n2 a3 0 0 sky130_fd_pr__nfet_01v8 w={wn*fs} l=0.15
Xp1 out a1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wn*pn} l=0.15
Xp2 out a2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wn*pn} l=0.15
Xp3 out a3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wn*pn} l=0.15
.ends

* NAND4 with input a1 next to the output
.subckt sizing_nand4 a1 a2 a3 a4 out vdd
Xn1 out a1 n1 0 sky130_fd_pr__nfet_01v8 w={wn*fs} l=0.15
Xn2 n1 a2 n2 0 sky130_fd_pr__nfet_01v8 w={wn*fs} l=0.15
Xn3 n2 a3 n3 0 sky130_fd_pr__nfet_01v8 w={wn*fs} l=0.15
Xn4 n3 a4 0 0 sky130_fd_pr__nfet_01v8 w={wn*fs} l=0.15
Xp1 out a1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wn*pn} l=0.15
Xp2 out a2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wn*pn} l=0.15
Xp3 out a3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wn*pn} l=0.15
Xp4 out a4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wn*pn} l=0.15
.ends

* NOR2 with input a1 next to the output
.subckt sizing_nor2 a1 a2 out vdd
Xp1 out a1 p1 vdd sky130_fd_pr__pfet_01v8_hvt w={wn*pn*fs} l=0.15
Xp2 p1 a2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wn*pn*fs} l=0.15
Xn1 out a1 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15
Xn2 out a2 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15
.ends

* NOR3 with input a1 next to the output
.subckt sizing_nor3 a1 a2 a3 out vdd
Xp1 out a1 p1 vdd sky130_fd_pr__pfet_01v8_hvt w={wn*pn*fs} l=0.15
Xp2 p1 a2 p2 vdd sky130_fd_pr__pfet_01v8_hvt w={wn*pn*fs} l=0.15
Xp3 p2 a3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wn*pn*fs} l=0.15
Xn1 out a1 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15
Xn2 out a2 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15
Xn3 out a3 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15
.ends

* NOR4 with input a1 next to the output
.subckt sizing_nor4 a1 a2 a3 a4 out vdd
Xp1 out a1 p1 vdd sky130_fd_pr__pfet_01v8_hvt w={wn*pn*fs} l=0.15
Xp2 p1 a2 p2 vdd sky130_fd_pr__pfet_01v8_hvt w={wn*pn*fs} l=0.15
Xp3 p2 a3 p3 vdd sky130_fd_pr__pfet_01v8_hvt w={wn*pn*fs} l=0.15
Xp4 p3 a4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wn*pn*fs} l=0.15
Xn1 out a1 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15
Xn2 out a2 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15
Xn3 out a3 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15
Xn4 out a4 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15
.ends
