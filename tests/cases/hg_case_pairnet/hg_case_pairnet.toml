name = "hg_case_pairnet"

[pins]
Y = "output"
A = "input"
VDD = "power"
VSS = "ground"

[layout]
pairs = [["Y", "n9"]]
