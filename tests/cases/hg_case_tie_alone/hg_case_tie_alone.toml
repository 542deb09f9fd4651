name = "hg_case_tie_alone"

[pins]
Y = "output"
Z = "output"
A = "input"
VDD = "power"
VSS = "ground"
