.SUBCKT NAND11 Y A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 VDD VSS
MP0 Y A0 VDD VDD sg13_lv_pmos m=1 w=0.56u l=130.00n ng=1
MP1 Y A1 VDD VDD sg13_lv_pmos m=1 w=0.56u l=130.00n ng=1
MP2 Y A2 VDD VDD sg13_lv_pmos m=1 w=0.56u l=130.00n ng=1
MP3 Y A3 VDD VDD sg13_lv_pmos m=1 w=0.56u l=130.00n ng=1
MP4 Y A4 VDD VDD sg13_lv_pmos m=1 w=0.56u l=130.00n ng=1
MP5 Y A5 VDD VDD sg13_lv_pmos m=1 w=0.56u l=130.00n ng=1
MP6 Y A6 VDD VDD sg13_lv_pmos m=1 w=0.56u l=130.00n ng=1
MP7 Y A7 VDD VDD sg13_lv_pmos m=1 w=0.56u l=130.00n ng=1
MP8 Y A8 VDD VDD sg13_lv_pmos m=1 w=0.56u l=130.00n ng=1
MP9 Y A9 VDD VDD sg13_lv_pmos m=1 w=0.56u l=130.00n ng=1
MP10 Y A10 VDD VDD sg13_lv_pmos m=1 w=0.56u l=130.00n ng=1
MN0 Y A0 n1 VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN1 n1 A1 n2 VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN2 n2 A2 n3 VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN3 n3 A3 n4 VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN4 n4 A4 n5 VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN5 n5 A5 n6 VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN6 n6 A6 n7 VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN7 n7 A7 n8 VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN8 n8 A8 n9 VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN9 n9 A9 n10 VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN10 n10 A10 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
.ENDS
