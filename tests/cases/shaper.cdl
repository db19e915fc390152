.SUBCKT BESIDE_TWO Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=300.00n l=500.00n ng=1
.ENDS
.SUBCKT BESIDE_FOUR Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=300.00n l=500.00n ng=1
.ENDS
.SUBCKT BESIDE_SIXTEEN Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=17.92u l=130.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=300.00n l=500.00n ng=1
.ENDS
.SUBCKT WEAK_PMOS Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=300.00n l=500.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=1
.ENDS
.SUBCKT SHARED_AT_CONTACT Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
.ENDS
.SUBCKT OWN_BELOW_CONTACT Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=580.00n l=130.00n ng=1
.ENDS
.SUBCKT SHARED_BY_NMOS Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=1
.ENDS
.SUBCKT OWN_PAST_ROUNDING Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=590.00n l=130.00n ng=1
.ENDS
