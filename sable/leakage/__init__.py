# Leakage bench and its independent estimate
