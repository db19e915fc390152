.SUBCKT SCHMITT_X1 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 n1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y A n1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 n1 Y VSS VDD sg13_lv_pmos m=1 w=0.56u l=130.00n ng=1
MN0 Y A n2 VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN1 n2 A VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN2 n2 Y VDD VSS sg13_lv_nmos m=1 w=0.37u l=130.00n ng=1
.ENDS
