* sable_nand3_x2: Y = !(A & B & C), four nfet stacks from Y through C, B and A to VGND,
* and four pfet fingers for each input
.SUBCKT sable_nand3_x2 A B C VGND VNB VPB VPWR Y
*.PININFO A:I B:I C:I VGND:B VNB:B VPB:B VPWR:B Y:O
XMN0 n1a A VGND VNB sky130_fd_pr__nfet_01v8 w=0.495 l=0.15
XMN1 n2a B n1a VNB sky130_fd_pr__nfet_01v8 w=0.495 l=0.15
XMN2 Y C n2a VNB sky130_fd_pr__nfet_01v8 w=0.495 l=0.15
XMN3 n1b A VGND VNB sky130_fd_pr__nfet_01v8 w=0.495 l=0.15
XMN4 n2b B n1b VNB sky130_fd_pr__nfet_01v8 w=0.495 l=0.15
XMN5 Y C n2b VNB sky130_fd_pr__nfet_01v8 w=0.495 l=0.15
XMN6 n1c A VGND VNB sky130_fd_pr__nfet_01v8 w=0.495 l=0.15
XMN7 n2c B n1c VNB sky130_fd_pr__nfet_01v8 w=0.495 l=0.15
XMN8 Y C n2c VNB sky130_fd_pr__nfet_01v8 w=0.495 l=0.15
XMN9 n1d A VGND VNB sky130_fd_pr__nfet_01v8 w=0.495 l=0.15
XMN10 n2d B n1d VNB sky130_fd_pr__nfet_01v8 w=0.495 l=0.15
XMN11 Y C n2d VNB sky130_fd_pr__nfet_01v8 w=0.495 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.435 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.435 l=0.15
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.435 l=0.15
XMP3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.435 l=0.15
XMP4 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.435 l=0.15
XMP5 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.435 l=0.15
XMP6 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.435 l=0.15
XMP7 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.435 l=0.15
XMP8 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.435 l=0.15
XMP9 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.435 l=0.15
XMP10 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.435 l=0.15
XMP11 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.435 l=0.15
.ENDS
