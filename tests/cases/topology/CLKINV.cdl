.SUBCKT CLKINV Z A CK CKB VDD VSS
*.PININFO A:I CK:I CKB:I Z:O VDD:B VSS:B
MP0 n1 A VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=1
MP1 Z CKB n1 VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=1
MN0 Z CK n2 VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=1
MN1 n2 A VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=1
.ENDS
