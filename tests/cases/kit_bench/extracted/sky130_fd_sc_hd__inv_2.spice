* Ports of sky130_fd_sc_hd__inv_2 in the extractor's order, with no device
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
.ends sky130_fd_sc_hd__inv_2
