* the test pair as a kit latch, with a device of a model that the kit does not have
.subckt sg13g2_dlhq_1 Q D GATE VDD VSS
XGP gate_b GATE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XGN gate_b GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XWN qint GATE D VSS sg13_lv_nmos w=0.74u l=0.13u
XWP qint gate_b D VDD sg13_lv_pmos w=0.74u l=0.13u
XFP qint_b qint VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XFN qint_b qint VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XBP qint qint_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XBN qint qint_b VSS VSS sg13_lv_nmoz w=0.3u l=0.13u
XQP Q qint_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XQN Q qint_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
