name = "sable_bad"
rows = ["one"]

[sequence]
one = ["sable_decap_x4", "sable_nor2_x7"]
