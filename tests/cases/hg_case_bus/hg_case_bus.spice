* twelve inverters whose outputs all run to twelve more at the far end, so twelve nets cross the middle
.subckt hg_case_bus Y0 Y1 Y2 Y3 Y4 Y5 Y6 Y7 Y8 Y9 Y10 Y11 A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 VDD VSS
XPL0 n0 A0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XNL0 n0 A0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPL1 n1 A1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XNL1 n1 A1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPL2 n2 A2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XNL2 n2 A2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPL3 n3 A3 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XNL3 n3 A3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPL4 n4 A4 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XNL4 n4 A4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPL5 n5 A5 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XNL5 n5 A5 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPL6 n6 A6 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XNL6 n6 A6 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPL7 n7 A7 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XNL7 n7 A7 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPL8 n8 A8 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XNL8 n8 A8 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPL9 n9 A9 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XNL9 n9 A9 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPL10 n10 A10 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XNL10 n10 A10 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPL11 n11 A11 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XNL11 n11 A11 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPR0 Y0 n0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XNR0 Y0 n0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPR1 Y1 n1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XNR1 Y1 n1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPR2 Y2 n2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XNR2 Y2 n2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPR3 Y3 n3 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XNR3 Y3 n3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPR4 Y4 n4 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XNR4 Y4 n4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPR5 Y5 n5 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XNR5 Y5 n5 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPR6 Y6 n6 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XNR6 Y6 n6 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPR7 Y7 n7 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XNR7 Y7 n7 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPR8 Y8 n8 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XNR8 Y8 n8 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPR9 Y9 n9 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XNR9 Y9 n9 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPR10 Y10 n10 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XNR10 Y10 n10 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPR11 Y11 n11 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XNR11 Y11 n11 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends
