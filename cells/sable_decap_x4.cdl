* sable_decap_x4: gate capacitors held by one tie-high and one tie-low circuit
.SUBCKT sable_decap_x4 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
XMP0 HI nh VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.88 l=0.15
XMN0 nh nh VGND VNB sky130_fd_pr__nfet_01v8 w=0.575 l=0.15
XMN1 LO nl VGND VNB sky130_fd_pr__nfet_01v8 w=0.575 l=0.15
XMP1 nl nl VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.88 l=0.15
XMN2 VGND HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.575 l=1.56
XMP2 VPWR LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.88 l=1.56
.ENDS
