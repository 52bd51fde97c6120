* sable_fill2: a fill slice of 2 columns with no device; its poly lines float
.SUBCKT sable_fill2 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
.ENDS
