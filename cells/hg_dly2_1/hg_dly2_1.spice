* weak min-length stages drive the long-channel gate of XP1/XN1 and the output gate
.subckt hg_dly2_1 X A VDD VSS
XP0 n1 A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XN0 n1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XP1 n2 n1 VDD VDD sg13_lv_pmos w=1.07u l=0.65u ng=1 m=1
XN1 n2 n1 VSS VSS sg13_lv_nmos w=0.74u l=0.65u ng=1 m=1
XP2 n3 n2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XN2 n3 n2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XP3 X n3 VDD VDD sg13_lv_pmos w=1.07u l=0.13u ng=1 m=1
XN3 X n3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
