name = "hg_case_pair"

[strike]
storage = {a = 1, b = 0}
