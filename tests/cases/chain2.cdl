.SUBCKT CHAIN2 X A VDD VSS
MP0 net1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 net1 A VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP1 X net1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 X net1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
.ENDS
.SUBCKT CHAIN2_SOURCE_FIRST X A VDD VSS
MP0 VDD A net1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 VSS A net1 VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP1 X net1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 X net1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
.ENDS
.SUBCKT CHAIN3 X A VDD VSS
MP0 net1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 net1 A VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP1 net2 net1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 net2 net1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP2 X net2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN2 X net2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
.ENDS
