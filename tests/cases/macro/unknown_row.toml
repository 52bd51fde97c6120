name = "sable_bad"
rows = ["one", "two"]

[sequence]
one = ["sable_decap_x4", "sable_decap_x4"]
