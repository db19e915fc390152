.SUBCKT MINIMUM_CHAIN Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 n1 A VDD VDD sg13_lv_pmos m=1 w=150n l=130n ng=1
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=150n l=130n ng=1
MP1 n2 n1 VDD VDD sg13_lv_pmos m=1 w=150n l=130n ng=1
MN1 n2 n1 VSS VSS sg13_lv_nmos m=1 w=150n l=130n ng=1
MP2 Y n2 VDD VDD sg13_lv_pmos m=1 w=2240n l=130n ng=1
MN2 Y n2 VSS VSS sg13_lv_nmos m=1 w=1480n l=130n ng=1
.ENDS
