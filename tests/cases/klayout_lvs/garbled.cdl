* meyer_core with a transistor line cut short
.subckt meyer_core VDD VSS G1 G2 VB OP ON
MM1_1 VDD G1 OP VSS sg13_lv_nmos w=10u l=2u ng=1
MM2_1 VDD G2
.ends meyer_core
