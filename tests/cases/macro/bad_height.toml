name = "sable_bad"
height_pitches = 8.5
rows = ["one"]

[sequence]
one = ["sable_decap_x4", "sable_decap_x4"]
