# Leaf generators
