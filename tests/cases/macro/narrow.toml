# An array of eight columns, too narrow for a VPWR and a VGND strap
name = "sable_narrow"
rows = ["one"]

[sequence]
one = ["sable_decap_x4"]
