.SUBCKT AOI221 Y A B C D E VDD VSS
MP0 net1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 net1 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 net2 C net1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 net2 D net1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 Y E net2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y A net3 VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN1 net3 B VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN2 Y C net4 VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN3 net4 D VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN4 Y E VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
.ENDS
