.SUBCKT BUFFER_LABELS X A VDD VSS
MP0 middle A VDD VDD sg13_lv_pmos m=1 w=0.60u l=130.00n ng=1
MN0 middle A VSS VSS sg13_lv_nmos m=1 w=0.40u l=130.00n ng=1
MP1 X middle VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 X middle VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
.ENDS
