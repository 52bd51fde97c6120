* sable_nand3_x1: Y = !(A & B & C), two mirrored nfet stacks sharing Y, two pfet fingers for each input
.SUBCKT sable_nand3_x1 A B C VGND VNB VPB VPWR Y
*.PININFO A:I B:I C:I VGND:B VNB:B VPB:B VPWR:B Y:O
XMN0 n1a A VGND VNB sky130_fd_pr__nfet_01v8 w=0.495 l=0.15
XMN1 n2a B n1a VNB sky130_fd_pr__nfet_01v8 w=0.495 l=0.15
XMN2 Y C n2a VNB sky130_fd_pr__nfet_01v8 w=0.495 l=0.15
XMN3 n1b A VGND VNB sky130_fd_pr__nfet_01v8 w=0.495 l=0.15
XMN4 n2b B n1b VNB sky130_fd_pr__nfet_01v8 w=0.495 l=0.15
XMN5 Y C n2b VNB sky130_fd_pr__nfet_01v8 w=0.495 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.435 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.435 l=0.15
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.435 l=0.15
XMP3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.435 l=0.15
XMP4 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.435 l=0.15
XMP5 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.435 l=0.15
.ENDS
