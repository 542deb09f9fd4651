* dice latch, transparent while GATE is high, with its own GATE buffer chain for each transmission gate
.subckt hg_dice_1 Q D GATE VDD VSS
XDP d_n D VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XDN d_n D VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XDP2 d_int d_n VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=1 m=1
XDN2 d_int d_n VSS VSS sg13_lv_nmos w=1.70u l=0.13u ng=1 m=1
XG1P gate_b1 GATE VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XG1N gate_b1 GATE VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1
XG1P2 gate1 gate_b1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XG1N2 gate1 gate_b1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XG2P gate_b2 GATE VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XG2N gate_b2 GATE VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1
XG2P2 gate2 gate_b2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XG2N2 gate2 gate_b2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XT1N X0 gate1 d_int VSS sg13_lv_nmos w=1.70u l=0.13u ng=1 m=1
XT1P X0 gate_b1 d_int VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 m=1
XT2N X2 gate2 d_int VSS sg13_lv_nmos w=1.70u l=0.13u ng=1 m=1
XT2P X2 gate_b2 d_int VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 m=1
XP0 X0 X3 VDD VDD sg13_lv_pmos w=0.455u l=0.13u ng=1 m=1
XN0 X0 X1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XP1 X1 X0 VDD VDD sg13_lv_pmos w=0.455u l=0.13u ng=1 m=1
XN1 X1 X2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XP2 X2 X1 VDD VDD sg13_lv_pmos w=0.455u l=0.13u ng=1 m=1
XN2 X2 X3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XP3 X3 X2 VDD VDD sg13_lv_pmos w=0.455u l=0.13u ng=1 m=1
XN3 X3 X0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XQP Q X1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XQN Q X1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
