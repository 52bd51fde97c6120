# SABLE slice generator
