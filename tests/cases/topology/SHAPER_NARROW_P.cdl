.SUBCKT SHAPER_NARROW_P Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=200.00n l=1.00u ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=1
.ENDS
