* a PMOS with its drain on VSS, and no NMOS on the VSS rail to tie it to
.subckt hg_case_tie_alone Y Z A VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN1 Y A Z VSS sg13_lv_nmos w=0.42u l=0.13u
XP3 VSS Y Z VDD sg13_lv_pmos w=0.84u l=0.13u
.ends
