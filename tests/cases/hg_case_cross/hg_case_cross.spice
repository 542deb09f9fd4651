* cross-coupled inverters: the gate of each net lies inside the other net's span of columns
.subckt hg_case_cross Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XN0 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP1 A Y VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XN1 A Y VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends
