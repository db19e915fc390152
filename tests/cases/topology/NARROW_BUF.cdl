.SUBCKT NARROW_BUF X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MP0 n1 A VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP1 X n1 VDD VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=1
MN1 X n1 VSS VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=1
.ENDS
