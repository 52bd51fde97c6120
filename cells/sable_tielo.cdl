* sable_tielo: LO = 0, an nfet to VGND gated by a diode-connected pfet
.SUBCKT sable_tielo LO VGND VNB VPB VPWR
*.PININFO LO:O VGND:B VNB:B VPB:B VPWR:B
XMN0 LO nl VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 nl nl VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
