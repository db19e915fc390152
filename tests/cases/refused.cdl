.SUBCKT EMPTY Y A VDD VSS
.ENDS
.SUBCKT TWIN Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
.ENDS
.SUBCKT FLOATING Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN1 Y G VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
.ENDS
.SUBCKT PMOS_BODY Y A VDD VSS
MP0 Y A VDD Y sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
.ENDS
.SUBCKT NMOS_BODY Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y A VSS VDD sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
.ENDS
