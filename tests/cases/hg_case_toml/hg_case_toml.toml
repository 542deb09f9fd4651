name = "hg_case_toml"

[pins]
Y = "output"
A = "input
VDD = "power"
VSS = "ground"
