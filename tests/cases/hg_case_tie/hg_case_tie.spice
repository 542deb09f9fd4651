* an inverter whose output drives a PMOS with its drain on VSS and an NMOS with its drain on VDD,
* the charging devices of the LIHL elements
.subckt hg_case_tie Y Z A VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN1 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP3 VSS Y Z VDD sg13_lv_pmos w=0.84u l=0.13u
XN3 VDD Y Z VSS sg13_lv_nmos w=0.42u l=0.13u
.ends
