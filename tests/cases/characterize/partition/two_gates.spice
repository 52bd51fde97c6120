* two gates of a small array: a NAND2 with an inner node and an inverter, coupled
.subckt two_gates g1_A g1_B g1_Y g2_A g2_Y VGND VPWR
X0 g1_Y g1_A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X1 VPWR g1_B g1_Y VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X2 g1_Y g1_A inner VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 inner g1_B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 g2_Y g2_A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
X5 g2_Y g2_A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 VGND VPWR 1e-15
Cw1 VGND g1_Y 2e-16
Cw2 inner VGND 1e-17
Cw3 g1_Y g2_Y 1.5e-17
Cw4 g2_A VPWR 3e-16
Cw5 g1_A g1_B 4e-17
.ends two_gates
