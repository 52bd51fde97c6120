# Characterisation array with every spare gate, upright and mirrored, for the count of its
# leakage states; the count needs only its pins, so it is never drawn
name = "sable_all_gates"
rows = ["gates", "gates"]

[sequence]
gates = ["sable_inv_x2", "sable_nand3_x1", "sable_nand3_x2", "sable_nand3_x4", "sable_nor2_x1", "sable_aoi21_x1"]
