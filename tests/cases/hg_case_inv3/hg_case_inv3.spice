* three inverters in a chain, used for the pair spacing cases
.subckt hg_case_inv3 X A VDD VSS
XP0 n1 A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XN0 n1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP1 n2 n1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XN1 n2 n1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP2 X n2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XN2 X n2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends
