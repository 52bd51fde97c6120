* sable_antdiode with its diode reversed, DIODE as the anode: a test input of the antenna diode bench
.subckt sable_antdiode DIODE VGND VNB VPB VPWR
X0 DIODE VNB sky130_fd_pr__diode_pw2nd_05v5 perim=2.61 area=0.42575
.ends sable_antdiode
