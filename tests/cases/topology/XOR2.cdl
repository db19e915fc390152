.SUBCKT XOR2 Z A B VDD VSS
*.PININFO A:I B:I Z:O VDD:B VSS:B
MP0 a_b A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 a_b A VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP1 b_b B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 b_b B VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP2 n1 A VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=1
MP3 Z b_b n1 VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=1
MP4 n2 a_b VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=1
MP5 Z B n2 VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=1
MN2 Z A n3 VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=1
MN3 n3 B VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=1
MN4 Z a_b n4 VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=1
MN5 n4 b_b VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=1
.ENDS
