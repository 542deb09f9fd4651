name = "hg_case_three"

[pins]
Y = "output"
A = "input"
VDD = "power"
VSS = "ground"
