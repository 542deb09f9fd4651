name = "hg_case_twice"

[pins]
Y = "output"
A = "input"
VDD = "power"
VSS = "ground"
