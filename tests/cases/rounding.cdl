.SUBCKT STUDY_OUTPUT X A VDD VSS
MP0 X A VDD VDD sg13_lv_pmos m=1 w=14.336u l=130.00n ng=1
MN0 X A VSS VSS sg13_lv_nmos m=1 w=9.472u l=130.00n ng=1
.ENDS
.SUBCKT WITHIN_TOLERANCE Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=297.1n l=130.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
.ENDS
.SUBCKT PAST_TOLERANCE Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=297.0n l=130.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
.ENDS
