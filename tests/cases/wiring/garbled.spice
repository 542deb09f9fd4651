* wiring reader case: a capacitor value that is not a number
.subckt wire_case y a VDD VSS
C0 a VSS 1.5e-16
C1 y VSS about1f
.ends
