# Macro case: sable_nand3_x2 meeting a decap in the mirrored middle row, under the tap and the tie-high of
# the row above, where Magic's stream-out draws P+ across the shared VGND rail that the GDS does not hold
name = "sable_view_tab_x2"
rows = ["logic", "mixed", "logic"]

[sequence]
logic = ["sable_nand3_x1", "sable_inv_x2", "sable_nand3_x4", "sable_tiehi", "sable_tielo", "sable_inv_x2",
         "sable_nor2_x1", "sable_aoi21_x1"]
mixed = ["sable_inv_x2", "sable_decap_x4", "sable_tielo", "sable_nand3_x2", "sable_decap_x4", "sable_aoi21_x1",
         "sable_nor2_x1"]
