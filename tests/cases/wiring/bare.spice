* wiring reader case: node y has no capacitor
.subckt wire_case y a VDD VSS
X0 y a VSS VSS sg13_lv_nmos w=0.42u l=0.13u
C0 a VSS 1.5e-16
.ends
