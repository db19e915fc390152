.SUBCKT SPLIT_LONE X PG NG VDD VSS
MP0 X PG VDD VDD sg13_lv_pmos m=1 w=3.00u l=130.00n ng=1
MN0 X NG VSS VSS sg13_lv_nmos m=1 w=1.40u l=130.00n ng=1
.ENDS
