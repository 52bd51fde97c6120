name = "sable_inv_x2"
rows = ["one"]

[sequence]
one = ["sable_decap_x4", "sable_decap_x4"]
