.SUBCKT OFF_GRID Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=132.50n ng=1
.ENDS
.SUBCKT ON_GRID Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=135.00n ng=1
.ENDS
