# Macro case: sable_tielo right of sable_nand3_x1, a junction whose .mag and GDS differ
name = "sable_view_conflict"
rows = ["gates"]

[sequence]
gates = ["sable_nand3_x1", "sable_tielo", "sable_inv_x2", "sable_inv_x2", "sable_inv_x2"]
