* sable_antdiode: one n+ to p-substrate diode, its anode on VNB and its cathode on DIODE,
* drawn 0.65 x 0.655 um at 8 pitches
.SUBCKT sable_antdiode DIODE VGND VNB VPB VPWR
*.PININFO DIODE:I VGND:B VNB:B VPB:B VPWR:B
XD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=0.42575 perim=2.61
.ENDS
