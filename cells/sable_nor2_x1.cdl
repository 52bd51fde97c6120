* sable_nor2_x1: Y = !(A | B), two nfets in parallel, three pfet fingers for each input in series through MID
.SUBCKT sable_nor2_x1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:B VNB:B VPB:B VPWR:B Y:O
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 MID A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.765 l=0.15
XMP1 MID A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.765 l=0.15
XMP2 MID A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.765 l=0.15
XMP3 Y B MID VPB sky130_fd_pr__pfet_01v8_hvt w=0.765 l=0.15
XMP4 Y B MID VPB sky130_fd_pr__pfet_01v8_hvt w=0.765 l=0.15
XMP5 Y B MID VPB sky130_fd_pr__pfet_01v8_hvt w=0.765 l=0.15
.ENDS
