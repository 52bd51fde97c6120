* sable_tap: n-tap to VPWR in the n-well, p-tap to VGND in the substrate
.SUBCKT sable_tap VGND VPWR
*.PININFO VGND:B VPWR:B
.ENDS
