name = "sable_bad"
rows = []

[sequence]
one = ["sable_decap_x4", "sable_decap_x4"]
