* sable_aoi21_x1: Y = !((A1 & A2) | B1), two mirrored A1-A2 nfet stacks and a B1 nfet, three pfet fingers for each input with A1 and A2 in parallel to MID
.SUBCKT sable_aoi21_x1 A1 A2 B1 VGND VNB VPB VPWR Y
*.PININFO A1:I A2:I B1:I VGND:B VNB:B VPB:B VPWR:B Y:O
XMN0 n1a A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 Y A1 n1a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 n1b A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 Y A1 n1b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 MID A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.765 l=0.15
XMP1 MID A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.765 l=0.15
XMP2 MID A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.765 l=0.15
XMP3 MID A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.765 l=0.15
XMP4 MID A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.765 l=0.15
XMP5 MID A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.765 l=0.15
XMP6 Y B1 MID VPB sky130_fd_pr__pfet_01v8_hvt w=0.765 l=0.15
XMP7 Y B1 MID VPB sky130_fd_pr__pfet_01v8_hvt w=0.765 l=0.15
XMP8 Y B1 MID VPB sky130_fd_pr__pfet_01v8_hvt w=0.765 l=0.15
.ENDS
