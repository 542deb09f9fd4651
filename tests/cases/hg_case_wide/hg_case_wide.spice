* both rows at their widest, which leaves the gate contact a single track position (1760 nm)
.subckt hg_case_wide Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN0 Y A VSS VSS sg13_lv_nmos w=0.87u l=0.13u
.ends
