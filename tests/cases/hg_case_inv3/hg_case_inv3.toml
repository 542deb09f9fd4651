name = "hg_case_inv3"

[pins]
X = "output"
A = "input"
VDD = "power"
VSS = "ground"

[layout]
pairs = [["n1", "X"]]
labels = ["n1", "n2"]
