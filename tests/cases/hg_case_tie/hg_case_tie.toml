name = "hg_case_tie"

[pins]
Y = "output"
Z = "output"
A = "input"
VDD = "power"
VSS = "ground"
