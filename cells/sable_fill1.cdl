* sable_fill1: a fill slice of 1 column with no device; its poly lines float
.SUBCKT sable_fill1 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
.ENDS
