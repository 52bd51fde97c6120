# Macro case: a decap-to-tap junction in the mirrored middle row over the pfet rows of sable_nand3_x4,
# where Magic's stream-out draws a 10 nm P+ tab that the GDS does not hold
name = "sable_view_tab"
rows = ["logic", "mixed", "logic"]

[sequence]
logic = ["sable_nand3_x1", "sable_inv_x2", "sable_nand3_x4", "sable_tiehi", "sable_tielo", "sable_inv_x2"]
mixed = ["sable_inv_x2", "sable_decap_x4", "sable_tielo", "sable_decap_x4", "sable_nand3_x2"]
