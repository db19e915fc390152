.SUBCKT FA_X1 CO S A B CI VDD VSS
*.PININFO A:I B:I CI:I CO:O S:O VDD:B VSS:B
MP0 n1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 n1 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 co_b CI n1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 n2 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 co_b B n2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 co_b CI n3 VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN1 n3 A VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN2 n3 B VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN3 co_b A n4 VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN4 n4 B VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP5 n5 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP6 n5 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP7 n5 CI VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP8 s_b co_b n5 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP9 n6 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP10 n7 B n6 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP11 s_b CI n7 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN5 s_b co_b n8 VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN6 n8 A VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN7 n8 B VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN8 n8 CI VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN9 s_b A n9 VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN10 n9 B n10 VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN11 n10 CI VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP12 CO co_b VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN12 CO co_b VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP13 S s_b VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN13 S s_b VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
.ENDS
