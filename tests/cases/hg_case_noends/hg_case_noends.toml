name = "hg_case_noends"

[pins]
Y = "output"
A = "input"
VDD = "power"
VSS = "ground"
