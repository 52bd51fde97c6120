* an element that the extraction never writes
.subckt two_gates g1_A g1_Y VGND VPWR
X0 g1_Y g1_A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X1 g1_Y g1_A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R0 g1_Y g1_Y_1 12.5
.ends two_gates
