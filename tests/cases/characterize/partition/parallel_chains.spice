* a NAND2 folded into two equal chains, whose inner nets no neighbour tells apart
.subckt parallel_chains g_A g_B g_Y VGND VPWR
X0 g_Y g_A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X1 g_Y g_B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X2 g_Y g_A left VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 left g_B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 g_Y g_A right VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 right g_B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends parallel_chains
