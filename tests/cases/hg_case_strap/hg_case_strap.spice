* an inverter drawn as two fingers in each row, whose gate lines a strap may join
.subckt hg_case_strap Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XP1 Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XN0 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XN1 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends
