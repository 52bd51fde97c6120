* sable_fill4: a fill slice of 4 columns with no device; its poly lines float
.SUBCKT sable_fill4 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
.ENDS
