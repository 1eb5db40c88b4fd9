primitive = "comparator_bank"
comparator = "self_bank"
count = 2
