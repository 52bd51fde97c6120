# Leaf generators

# every leaf that has a generator, in build order
LEAVES = ['sable_tap', 'sable_inv_x2', 'sable_nand3_x1', 'sable_nand3_x2', 'sable_nand3_x4', 'sable_nor2_x1', 'sable_aoi21_x1', 'sable_tiehi', 'sable_tielo', 'sable_decap_x4', 'sable_antdiode', 'sable_fill1', 'sable_fill2', 'sable_fill4']
