primitive = "comparator_bank"
comparator = "cmpbank15"
count = 2
