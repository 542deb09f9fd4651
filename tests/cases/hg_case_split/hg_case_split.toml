name = "hg_case_split"

[pins]
Y = "output"
Z = "output"
A = "input"
B = "input"
VDD = "power"
VSS = "ground"
