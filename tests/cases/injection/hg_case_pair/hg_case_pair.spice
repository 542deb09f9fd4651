* two cross-coupled kit inverters (a, b), written from D through a transmission gate while GATE is high
.subckt hg_case_pair Q D GATE VDD VSS
XGP gate_b GATE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XGN gate_b GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XWN a GATE D VSS sg13_lv_nmos w=0.74u l=0.13u
XWP a gate_b D VDD sg13_lv_pmos w=0.74u l=0.13u
XFP b a VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XFN b a VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XBP a b VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XBN a b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XQP Q b VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XQN Q b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
