* two gates whose first output drives a device of the second
.subckt shared_net g1_A g1_Y g2_A g2_Y VGND VPWR
X0 g1_Y g1_A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X1 g1_Y g1_A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 g2_Y g2_A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X3 g2_Y g2_A mid VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 mid g1_Y VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends shared_net
