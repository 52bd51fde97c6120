# A height of 12 pitches, which the rule file has no template for
name = "sable_bad"
height_pitches = 12
rows = ["one"]

[sequence]
one = ["sable_decap_x4", "sable_decap_x4"]
