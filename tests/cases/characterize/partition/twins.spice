* three NAND2 gates: b is a drawn as a mirror, with its inner net renamed and one device's ends swapped; c has one capacitance more
.subckt twins a_A a_B a_Y b_A b_B b_Y c_A c_B c_Y VGND VPWR
X0 a_Y a_A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.2 as=0.05 ps=0.6 w=0.42 l=0.15
X1 VPWR a_B a_Y VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.05 pd=0.6 as=0.1 ps=1.2 w=0.42 l=0.15
X2 a_Y a_A net_1_0 VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.06 ps=0.7 w=0.42 l=0.15
X3 net_1_0 a_B VGND VGND sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.05 ps=0.6 w=0.42 l=0.15
X4 b_Y b_A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.2 as=0.05 ps=0.6 w=0.42 l=0.15
X5 b_Y b_B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.2 as=0.05 ps=0.6 w=0.42 l=0.15
X6 net_1_5 b_A b_Y VGND sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.1 ps=1.2 w=0.42 l=0.15
X7 net_1_5 b_B VGND VGND sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.05 ps=0.6 w=0.42 l=0.15
X8 c_Y c_A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.2 as=0.05 ps=0.6 w=0.42 l=0.15
X9 VPWR c_B c_Y VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.05 pd=0.6 as=0.1 ps=1.2 w=0.42 l=0.15
X10 c_Y c_A net_1_9 VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.06 ps=0.7 w=0.42 l=0.15
X11 net_1_9 c_B VGND VGND sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.05 ps=0.6 w=0.42 l=0.15
Cw0 a_Y VGND 2e-16
Cw1 net_1_0 VGND 1e-17
Cw2 a_Y b_Y 1.5e-17
Cw3 VGND b_Y 2e-16
Cw4 VGND net_1_5 1e-17
Cw5 c_Y VGND 2e-16
Cw6 net_1_9 VGND 1e-17
Cw7 c_Y c_A 1e-18
.ends twins
