name = "sable_bad"
rows = ["one"]
columns = 12

[sequence]
one = ["sable_decap_x4", "sable_decap_x4"]
