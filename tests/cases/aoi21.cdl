.SUBCKT AOI21 Y A B C VDD VSS
MP0 net1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 net1 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Y C net1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y A net2 VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN1 net2 B VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN2 Y C VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
.ENDS
