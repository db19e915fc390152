.SUBCKT CRBUF_CHAINS_X16 X A BRIDGE_GATE VDD VSS
*.PININFO A:I BRIDGE_GATE:I X:O VDD:B VSS:B
MP0 input_inverted A VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MN0 input_inverted A VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MP1 input_buffered input_inverted VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MN1 input_buffered input_inverted VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP2 shape_pp input_buffered VDD VDD sg13_lv_pmos m=1 w=150.00n l=850.00n ng=1
MN2 shape_pp input_buffered VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP3 tap_pp shape_pp VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN3 tap_pp shape_pp VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP4 delay_pp tap_pp VDD VDD sg13_lv_pmos m=1 w=150.00n l=200.00n ng=1
MN4 delay_pp tap_pp VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP5 gate_pp delay_pp VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MN5 gate_pp delay_pp VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP6 shape_pn input_buffered VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN6 shape_pn input_buffered VSS VSS sg13_lv_nmos m=1 w=150.00n l=700.00n ng=1
MP7 gate_pn shape_pn VDD VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MN7 gate_pn shape_pn VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=1
MP8 shape_np input_buffered VDD VDD sg13_lv_pmos m=1 w=150.00n l=850.00n ng=1
MN8 shape_np input_buffered VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP9 tap_np shape_np VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN9 tap_np shape_np VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP10 delay_np tap_np VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN10 delay_np tap_np VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP11 gate_np delay_np VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MN11 gate_np delay_np VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP12 shape_nn input_buffered VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN12 shape_nn input_buffered VSS VSS sg13_lv_nmos m=1 w=150.00n l=1.20u ng=1
MP13 gate_nn shape_nn VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN13 gate_nn shape_nn VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MP20 node_a BRIDGE_GATE X VDD sg13_lv_pmos m=1 w=3.00u l=130.00n ng=1
MP21 node_a gate_pp VDD VDD sg13_lv_pmos m=1 w=1.50u l=130.00n ng=1
MN20 node_a gate_pn VSS VSS sg13_lv_nmos m=1 w=1.20u l=130.00n ng=1
MP22 node_b gate_np VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MN21 node_b gate_nn VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=1
MP23 X node_a VDD VDD sg13_lv_pmos m=1 w=14.40u l=130.00n ng=1
MN22 X node_b VSS VSS sg13_lv_nmos m=1 w=9.44u l=130.00n ng=1
.ENDS
