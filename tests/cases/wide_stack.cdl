.SUBCKT WIDE_STACK Y A B C D E F VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=35.84u l=130.00n ng=1
MP1 Y B VDD VDD sg13_lv_pmos m=1 w=35.84u l=130.00n ng=1
MP2 Y C VDD VDD sg13_lv_pmos m=1 w=35.84u l=130.00n ng=1
MP3 Y D VDD VDD sg13_lv_pmos m=1 w=35.84u l=130.00n ng=1
MP4 Y E VDD VDD sg13_lv_pmos m=1 w=35.84u l=130.00n ng=1
MP5 Y F VDD VDD sg13_lv_pmos m=1 w=35.84u l=130.00n ng=1
MN0 Y A net1 VSS sg13_lv_nmos m=1 w=23.68u l=130.00n ng=1
MN1 net1 B net2 VSS sg13_lv_nmos m=1 w=23.68u l=130.00n ng=1
MN2 net2 C net3 VSS sg13_lv_nmos m=1 w=23.68u l=130.00n ng=1
MN3 net3 D net4 VSS sg13_lv_nmos m=1 w=23.68u l=130.00n ng=1
MN4 net4 E net5 VSS sg13_lv_nmos m=1 w=23.68u l=130.00n ng=1
MN5 net5 F VSS VSS sg13_lv_nmos m=1 w=23.68u l=130.00n ng=1
.ENDS
