name = "hg_case_wide"

[pins]
Y = "output"
A = "input"
VDD = "power"
VSS = "ground"

