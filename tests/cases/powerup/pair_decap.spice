* A decap held by a cross-coupled tie pair, a test input of the power-up bench and never a cell
* of the library: the pull-up of HI is gated by LO and the pull-down of LO by HI, as the study in
* benches/powerup draws the pair, with sable_decap_x4's plates. The pair has no inner nodes, so nh
* and nl stand on the rails through 1 Gohm, where the bench's probes find them.
.subckt sable_decap_x4 VGND VNB VPB VPWR
XP0 hi lo VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.88 l=0.15 ad=0.2332 pd=2.29 as=0.1232 ps=1.16
XN0 lo hi VGND VNB sky130_fd_pr__nfet_01v8 w=0.575 l=0.15 ad=0.15237 pd=1.68 as=0.0805 ps=0.855
XN1 VGND hi VGND VNB sky130_fd_pr__nfet_01v8 w=0.575 l=1.56 ad=0.0805 pd=0.855 as=0.322 ps=3.42
XP1 VPWR lo VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.88 l=1.56 ad=0.1232 pd=1.16 as=0.4928 ps=4.64
Rnh nh VGND 1g
Rnl nl VPWR 1g
.ends sable_decap_x4
