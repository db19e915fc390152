* the cut-down CRBUF_X16 with the enable NAND gated by X and no sense inverters
.SUBCKT CRBUF_X16 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MP0 input_inverted A VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MN0 input_inverted A VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MP1 input_buffered input_inverted VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MN1 input_buffered input_inverted VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP2 shape_pn input_buffered VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN2 shape_pn input_buffered VSS VSS sg13_lv_nmos m=1 w=150.00n l=500.00n ng=1
MP5 bridge_gate X VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP6 bridge_gate shape_pn VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN5 bridge_gate X stack_1 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MN6 stack_1 shape_pn VSS VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP7 node_a bridge_gate X VDD sg13_lv_pmos m=1 w=3.00u l=130.00n ng=1
MP8 node_a shape_pn VDD VDD sg13_lv_pmos m=1 w=1.50u l=130.00n ng=1
MN7 node_a shape_pn VSS VSS sg13_lv_nmos m=1 w=1.20u l=130.00n ng=1
MP9 node_b shape_pn VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MN8 node_b shape_pn VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP10 X node_a VDD VDD sg13_lv_pmos
+ m=1 w=14.40u l=130.00n ng=1
MN9 X node_b VSS VSS sg13_lv_nmos m=1 w=9.44u l=130.00n ng=1
.ENDS
