.SUBCKT METRES Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=6.72 l=130.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=4.44u l=130.00n ng=1
.ENDS
.SUBCKT NANO Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=6.72n l=130.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=4.44u l=130.00n ng=1
.ENDS
.SUBCKT SHORT Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=120.00n ng=1
.ENDS
.SUBCKT NO_VDD Y A VSS
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
.ENDS
.SUBCKT NO_VSS Y A VDD
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
.ENDS
.SUBCKT MANY_FINGERS Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=33
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
.ENDS
