* sable_nand3_x4: Y = !(A & B & C) as a NAND3 stage into X0, an inner inverter into X1 and an
* output inverter with four fingers in each row; the NAND3 stage has two nfet stacks from X0
* through C, B and A to VGND, and two pfet fingers for each input
.SUBCKT sable_nand3_x4 A B C VGND VNB VPB VPWR Y
*.PININFO A:I B:I C:I VGND:B VNB:B VPB:B VPWR:B Y:O
XMN0 n1a A VGND VNB sky130_fd_pr__nfet_01v8 w=0.495 l=0.15
XMN1 n2a B n1a VNB sky130_fd_pr__nfet_01v8 w=0.495 l=0.15
XMN2 X0 C n2a VNB sky130_fd_pr__nfet_01v8 w=0.495 l=0.15
XMN3 n1b A VGND VNB sky130_fd_pr__nfet_01v8 w=0.495 l=0.15
XMN4 n2b B n1b VNB sky130_fd_pr__nfet_01v8 w=0.495 l=0.15
XMN5 X0 C n2b VNB sky130_fd_pr__nfet_01v8 w=0.495 l=0.15
XMP0 X0 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.435 l=0.15
XMP1 X0 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.435 l=0.15
XMP2 X0 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.435 l=0.15
XMP3 X0 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.435 l=0.15
XMP4 X0 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.435 l=0.15
XMP5 X0 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.435 l=0.15
XMN6 X1 X0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 X1 X0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.865 l=0.15
XMN7 Y X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN8 Y X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN9 Y X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN10 Y X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 Y X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.865 l=0.15
XMP8 Y X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.865 l=0.15
XMP9 Y X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.865 l=0.15
XMP10 Y X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.865 l=0.15
.ENDS
