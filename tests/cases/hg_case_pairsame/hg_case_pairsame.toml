name = "hg_case_pairsame"

[pins]
Y = "output"
A = "input"
VDD = "power"
VSS = "ground"

[layout]
pairs = [["Y", "Y"]]
