* two narrow inverters whose PMOS and NMOS may stand in one split column
.subckt hg_case_split Y Z A B VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XN0 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP1 Z B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XN1 Z B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends
