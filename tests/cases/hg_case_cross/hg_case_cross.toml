name = "hg_case_cross"

[pins]
Y = "output"
A = "input"
VDD = "power"
VSS = "ground"
