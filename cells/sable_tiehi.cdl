* sable_tiehi: HI = 1, a pfet to VPWR gated by a diode-connected nfet
.SUBCKT sable_tiehi HI VGND VNB VPB VPWR
*.PININFO HI:O VGND:B VNB:B VPB:B VPWR:B
XMP0 HI nh VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN0 nh nh VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
