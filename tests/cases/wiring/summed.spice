* wiring reader case: node a carries three capacitors, one of them to a net that the cell does not have
.subckt wire_case y a VDD VSS
X0 y a VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X1 y a VDD VDD sg13_lv_pmos w=0.42u l=0.13u
C0 a VSS 1.5e-16
C1 a y 0.25f
C2 A VDD 1e-16
C3 a stray_17 2e-16
C4 y VSS 3e-16
.ends
