* SABLE power-up tie circuits

* Give every tie device the contacted diffusion of a 0.29 um source or drain,
* because the drain junctions couple the tie nodes to the rails.
.subckt tie_nfet d g s b w=0.42
X0 d g s b sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
.ends
.subckt tie_pfet d g s b w=0.42
X0 d g s b sky130_fd_pr__pfet_01v8_hvt w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
.ends

* model the two-device tie pair, each device gated by the other output
.subckt pair VGND VNB VPB VPWR HI LO
Xup HI LO VPWR VPB tie_pfet
Xdown LO HI VGND VNB tie_nfet
.ends

* model the planned sable_tiehi and sable_tielo
.subckt tiehi VGND VNB VPB VPWR HI
Xup HI hold VPWR VPB tie_pfet
Xhold hold HI VGND VNB tie_nfet
.ends
.subckt tielo VGND VNB VPB VPWR LO
Xdown LO hold VGND VNB tie_nfet
Xhold hold LO VPWR VPB tie_pfet
.ends

* diode-connect the control device of each tie
.subckt tiehi_diode VGND VNB VPB VPWR HI
Xup HI hold VPWR VPB tie_pfet
Xhold hold hold VGND VNB tie_nfet
.ends
.subckt tielo_diode VGND VNB VPB VPWR LO
Xdown LO hold VGND VNB tie_nfet
Xhold hold hold VPWR VPB tie_pfet
.ends

* split each decap gate capacitor into two fingers
.subckt caps VGND VNB VPB VPWR HI LO
Xn0 VGND HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.5
Xn1 VGND HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.5
Xp0 VPWR LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.87 l=0.5
Xp1 VPWR LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.87 l=0.5
.ends

* load a tie with four spare-gate inputs
.subckt inputs VGND VNB VPB VPWR IN
Xn0 out0 IN VGND VNB tie_nfet w=0.84
Xp0 out0 IN VPWR VPB tie_pfet w=0.84
Xn1 out1 IN VGND VNB tie_nfet w=0.84
Xp1 out1 IN VPWR VPB tie_pfet w=0.84
Xn2 out2 IN VGND VNB tie_nfet w=0.84
Xp2 out2 IN VPWR VPB tie_pfet w=0.84
Xn3 out3 IN VGND VNB tie_nfet w=0.84
Xp3 out3 IN VPWR VPB tie_pfet w=0.84
.ends
