* CRBUF_X16 of build/cdl/CRBUF_X16.cdl without the bridge, with the devices written as the kit's model subcircuits
.SUBCKT CRBUF_X16 X A VDD VSS
XMP0 input_inverted A VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
XMN0 input_inverted A VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
XMP1 input_buffered input_inverted VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
XMN1 input_buffered input_inverted VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
XMP2 shape_pp input_buffered VDD VDD sg13_lv_pmos m=1 w=150.00n l=850.00n ng=1
XMN2 shape_pp input_buffered VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
XMP3 tap_pp shape_pp VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
XMN3 tap_pp shape_pp VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
XMP4 delay_pp tap_pp VDD VDD sg13_lv_pmos m=1 w=150.00n l=200.00n ng=1
XMN4 delay_pp tap_pp VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
XMP5 gate_pp delay_pp VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
XMN5 gate_pp delay_pp VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
XMP6 shape_pn input_buffered VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
XMN6 shape_pn input_buffered VSS VSS sg13_lv_nmos m=1 w=150.00n l=700.00n ng=1
XMP7 gate_pn shape_pn VDD VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
XMN7 gate_pn shape_pn VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=1
XMP8 shape_np input_buffered VDD VDD sg13_lv_pmos m=1 w=150.00n l=850.00n ng=1
XMN8 shape_np input_buffered VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
XMP9 tap_np shape_np VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
XMN9 tap_np shape_np VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
XMP10 delay_np tap_np VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
XMN10 delay_np tap_np VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
XMP11 gate_np delay_np VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
XMN11 gate_np delay_np VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
XMP12 shape_nn input_buffered VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
XMN12 shape_nn input_buffered VSS VSS sg13_lv_nmos m=1 w=150.00n l=1.20u ng=1
XMP13 gate_nn shape_nn VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
XMN13 gate_nn shape_nn VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
XMP14 sense_inverted X VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
XMN14 sense_inverted X VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
XMP15 sense sense_inverted VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
XMN15 sense sense_inverted VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
XMP16 bridge_gate sense VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
XMP17 bridge_gate tap_pp VDD VDD sg13_lv_pmos m=1 w=1.20u l=130.00n ng=1
XMP18 bridge_gate tap_np VDD VDD sg13_lv_pmos m=1 w=1.20u l=130.00n ng=1
XMP19 bridge_gate shape_pn VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
XMN16 bridge_gate sense stack_1 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
XMN17 stack_1 tap_pp stack_2 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
XMN18 stack_2 tap_np stack_3 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
XMN19 stack_3 shape_pn VSS VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
XMP21 node_a gate_pp VDD VDD sg13_lv_pmos m=1 w=1.50u l=130.00n ng=1
XMN20 node_a gate_pn VSS VSS sg13_lv_nmos m=1 w=1.20u l=130.00n ng=1
XMP22 node_b gate_np VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
XMN21 node_b gate_nn VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=1
XMP23 X node_a VDD VDD sg13_lv_pmos m=1 w=14.40u l=130.00n ng=1
XMN22 X node_b VSS VSS sg13_lv_nmos m=1 w=9.44u l=130.00n ng=1
.ENDS
