name = "hg_case_pairthree"

[pins]
Y = "output"
A = "input"
VDD = "power"
VSS = "ground"

[layout]
pairs = [["Y", "A", "VSS"]]
