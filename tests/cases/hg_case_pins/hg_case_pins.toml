name = "hg_case_pins"

[pins]
Z = "output"
A = "input"
VDD = "power"
VSS = "ground"
