# Small macro for the tests: three mirrored rows that hold every leaf, with the decap in the
# middle row, generated in about a second
name = "sable_small"
rows = ["logic", "mixed", "logic"]

[sequence]
logic = ["sable_nand3_x1", "sable_inv_x2", "sable_nand3_x4", "sable_tiehi", "sable_tielo", "sable_inv_x2",
         "sable_nor2_x1", "sable_aoi21_x1"]
mixed = ["sable_inv_x2", "sable_decap_x4", "sable_tielo", "sable_aoi21_x1", "sable_nand3_x2", "sable_decap_x4",
         "sable_nor2_x1"]
