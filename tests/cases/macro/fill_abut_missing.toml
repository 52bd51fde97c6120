# The fill abutment array with sable_antdiode left out of its fill4 rows, written for the tests
name = "sable_fill_abut_short"
rows = ["with_fill1", "with_fill1", "with_fill2", "with_fill2", "with_fill4", "with_fill4"]

[sequence]
with_fill1 = ["sable_fill1", "sable_inv_x2", "sable_fill1", "sable_nand3_x1", "sable_fill1", "sable_nand3_x2",
    "sable_fill1", "sable_nand3_x4", "sable_fill1", "sable_nor2_x1", "sable_fill1", "sable_aoi21_x1",
    "sable_fill1", "sable_tiehi", "sable_fill1", "sable_tielo", "sable_fill1", "sable_decap_x4",
    "sable_fill1", "sable_antdiode", "sable_fill1", "sable_fill2", "sable_fill1", "sable_fill4",
    "sable_fill1", "sable_fill4", "sable_fill1", "sable_fill2", "sable_fill1", "sable_antdiode",
    "sable_fill1", "sable_decap_x4", "sable_fill1", "sable_tielo", "sable_fill1", "sable_tiehi",
    "sable_fill1", "sable_aoi21_x1", "sable_fill1", "sable_nor2_x1", "sable_fill1", "sable_nand3_x4",
    "sable_fill1", "sable_nand3_x2", "sable_fill1", "sable_nand3_x1", "sable_fill1", "sable_inv_x2",
    "sable_fill1"]
with_fill2 = ["sable_fill2", "sable_inv_x2", "sable_fill2", "sable_nand3_x1", "sable_fill2", "sable_nand3_x2",
    "sable_fill2", "sable_nand3_x4", "sable_fill2", "sable_nor2_x1", "sable_fill2", "sable_aoi21_x1",
    "sable_fill2", "sable_tiehi", "sable_fill2", "sable_tielo", "sable_fill2", "sable_decap_x4",
    "sable_fill2", "sable_antdiode", "sable_fill2", "sable_fill1", "sable_fill2", "sable_fill4",
    "sable_fill2", "sable_fill4", "sable_fill2", "sable_fill1", "sable_fill2", "sable_antdiode",
    "sable_fill2", "sable_decap_x4", "sable_fill2", "sable_tielo", "sable_fill2", "sable_tiehi",
    "sable_fill2", "sable_aoi21_x1", "sable_fill2", "sable_nor2_x1", "sable_fill2", "sable_nand3_x4",
    "sable_fill2", "sable_nand3_x2", "sable_fill2", "sable_nand3_x1", "sable_fill2", "sable_inv_x2",
    "sable_fill2"]
with_fill4 = ["sable_fill4", "sable_inv_x2", "sable_fill4", "sable_nand3_x1", "sable_fill4", "sable_nand3_x2",
    "sable_fill4", "sable_nand3_x4", "sable_fill4", "sable_nor2_x1", "sable_fill4", "sable_aoi21_x1",
    "sable_fill4", "sable_tiehi", "sable_fill4", "sable_tielo", "sable_fill4", "sable_decap_x4",
    "sable_fill4", "sable_fill4", "sable_fill1", "sable_fill4", "sable_fill2", "sable_fill4",
    "sable_fill2", "sable_fill4", "sable_fill1", "sable_fill4", "sable_fill4", "sable_decap_x4",
    "sable_fill4", "sable_tielo", "sable_fill4", "sable_tiehi", "sable_fill4", "sable_aoi21_x1",
    "sable_fill4", "sable_nor2_x1", "sable_fill4", "sable_nand3_x4", "sable_fill4", "sable_nand3_x2",
    "sable_fill4", "sable_nand3_x1", "sable_fill4", "sable_inv_x2", "sable_fill4"]
