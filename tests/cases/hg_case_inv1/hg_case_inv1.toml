name = "hg_case_inv1"

[pins]
Y = "output"
A = "input"
VDD = "power"
VSS = "ground"

# drain and source of XN0, so no placement keeps them 2 um apart
[layout]
pairs = [["Y", "VSS"]]
