name = "sable_bad"
rows = ["one"]

[sequence]
one = ["sable_decap_x4", "sable_tap", "sable_decap_x4"]
