name = "hg_case_nospice"

[pins]
Y = "output"
A = "input"
VDD = "power"
VSS = "ground"
