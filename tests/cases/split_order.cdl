.SUBCKT SPLIT_OUTPUT_FIRST X A VDD VSS
MP2 X gp VDD VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=1
MN2 X gn VSS VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=1
MP1 gn A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 gn A VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP0 gp A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 gp A VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
.ENDS
.SUBCKT SPLIT_OUTPUT_LAST X A VDD VSS
MP0 gp A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 gp A VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP1 gn A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 gn A VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP2 X gp VDD VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=1
MN2 X gn VSS VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=1
.ENDS
