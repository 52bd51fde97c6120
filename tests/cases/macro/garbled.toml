name = "sable_bad"
rows = ["one"
[sequence]
