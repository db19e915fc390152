.SUBCKT NAND2 Y A B VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y A net1 VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN1 net1 B VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
.ENDS
