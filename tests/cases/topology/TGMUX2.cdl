.SUBCKT TGMUX2 Z A B S VDD VSS
*.PININFO A:I B:I S:I Z:O VDD:B VSS:B
MP0 s_b S VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 s_b S VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP1 Z S A VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 Z s_b A VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP2 Z s_b B VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN2 Z S B VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
.ENDS
