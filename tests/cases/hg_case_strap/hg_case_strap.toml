name = "hg_case_strap"

[pins]
Y = "output"
A = "input"
VDD = "power"
VSS = "ground"
