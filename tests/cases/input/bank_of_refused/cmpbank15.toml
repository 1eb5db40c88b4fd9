primitive = "comparator_bank"
comparator = "currentcomp"
count = 15
