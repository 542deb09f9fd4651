name = "hg_case_bus"
function = "none"

[pins]
Y0 = "output"
Y1 = "output"
Y2 = "output"
Y3 = "output"
Y4 = "output"
Y5 = "output"
Y6 = "output"
Y7 = "output"
Y8 = "output"
Y9 = "output"
Y10 = "output"
Y11 = "output"
A0 = "input"
A1 = "input"
A2 = "input"
A3 = "input"
A4 = "input"
A5 = "input"
A6 = "input"
A7 = "input"
A8 = "input"
A9 = "input"
A10 = "input"
A11 = "input"
VDD = "power"
VSS = "ground"

[layout]
pairs = []
labels = []
