* Ports of sable_inv_x2 in the extractor's order, with no device
.subckt sable_inv_x2 A VGND VNB VPB VPWR Y
.ends sable_inv_x2
