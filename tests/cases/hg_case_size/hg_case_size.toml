name = "hg_case_size"

[pins]
Y = "output"
A = "input"
VDD = "power"
VSS = "ground"
