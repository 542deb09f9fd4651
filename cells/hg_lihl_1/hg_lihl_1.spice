* loop interlocked hardened latch, transparent while GATE is high, with its own GATE buffer chain
* for each transmission gate; trial widths of the plan until the sizing sweep sets them
.subckt hg_lihl_1 Q D GATE VDD VSS
XDP d_n D VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XDN d_n D VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XDP2 d_int d_n VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=1 m=1
XDN2 d_int d_n VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=1 m=1
XG1P gate_b1 GATE VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XG1N gate_b1 GATE VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XG1P2 gate1 gate_b1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XG1N2 gate1 gate_b1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XG2P gate_b2 GATE VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XG2N gate_b2 GATE VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XG2P2 gate2 gate_b2 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XG2N2 gate2 gate_b2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XT1N X0 gate1 d_int VSS sg13_lv_nmos w=3.00u l=0.13u ng=1 m=1
XT1P X0 gate_b1 d_int VDD sg13_lv_pmos w=6.00u l=0.13u ng=1 m=1
XT2N X2 gate2 d_int VSS sg13_lv_nmos w=3.00u l=0.13u ng=1 m=1
XT2P X2 gate_b2 d_int VDD sg13_lv_pmos w=6.00u l=0.13u ng=1 m=1
XC1P1 c1_a X0 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XC1P2 X1 X0 c1_a VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XC1P3 VSS X1 c1_a VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XC1N1 c1_b X1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XC1N2 X0 X1 c1_b VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XC1N3 VDD X0 c1_b VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XC2P1 c2_a X1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XC2P2 X2 X1 c2_a VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XC2P3 VSS X2 c2_a VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XC2N1 c2_b X2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XC2N2 X1 X2 c2_b VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XC2N3 VDD X1 c2_b VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XC3P1 c3_a X2 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XC3P2 X3 X2 c3_a VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XC3P3 VSS X3 c3_a VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XC3N1 c3_b X3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XC3N2 X2 X3 c3_b VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XC3N3 VDD X2 c3_b VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XC4P1 c4_a X3 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XC4P2 X0 X3 c4_a VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XC4P3 VSS X0 c4_a VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XC4N1 c4_b X0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XC4N2 X3 X0 c4_b VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XC4N3 VDD X3 c4_b VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XQP Q X1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XQN Q X1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
