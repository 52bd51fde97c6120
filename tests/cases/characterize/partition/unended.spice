* a subcircuit cut short
.subckt two_gates g1_A g1_Y VGND VPWR
X0 g1_Y g1_A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
