# Rows of unequal length, which the generator pads with fills
name = "sable_unequal"
rows = ["long", "short"]

[sequence]
long = ["sable_decap_x4", "sable_decap_x4"]
short = ["sable_decap_x4", "sable_inv_x2"]
