.SUBCKT SHAPER_WEAK_N Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=300.00n l=500.00n ng=1
.ENDS
