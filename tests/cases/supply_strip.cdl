.SUBCKT TIEINV Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN1 VDD A Y VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP1 VSS A Y VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
.SUBCKT NFOLLOW Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 VDD A Y VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN1 Y Y VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
.ENDS
