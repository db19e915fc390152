* The starting sizing of Wisket architecture, section Clock buffers of the study, written out by hand
* with values inside the ranges that it gives, for the energy comparison of the window study.
.SUBCKT CRBUF_X16 X A VDD VSS
MP0 shape_pp A VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.8u ng=1
MN0 shape_pp A VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP1 gate_pp shape_pp VDD VDD sg13_lv_pmos m=1 w=0.4u l=0.13u ng=1
MN1 gate_pp shape_pp VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MP2 shape_pn A VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN2 shape_pn A VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.8u ng=1
MP3 gate_pn shape_pn VDD VDD sg13_lv_pmos m=1 w=0.4u l=0.13u ng=1
MN3 gate_pn shape_pn VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP4 shape_np A VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.8u ng=1
MN4 shape_np A VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP5 gate_np shape_np VDD VDD sg13_lv_pmos m=1 w=0.4u l=0.13u ng=1
MN5 gate_np shape_np VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP6 shape_nn A VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN6 shape_nn A VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.8u ng=1
MP7 gate_nn shape_nn VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN7 gate_nn shape_nn VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP8 tap_pp shape_pp VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MN8 tap_pp shape_pp VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MP10 sense_inverted X VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MN10 sense_inverted X VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MP11 sense sense_inverted VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MN11 sense sense_inverted VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MP12 bridge_gate sense VDD VDD sg13_lv_pmos m=1 w=0.8u l=0.13u ng=1
MP13 bridge_gate tap_pp VDD VDD sg13_lv_pmos m=1 w=0.8u l=0.13u ng=1
MP15 bridge_gate shape_pn VDD VDD sg13_lv_pmos m=1 w=0.8u l=0.13u ng=1
MN12 bridge_gate sense stack_1 VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN13 stack_1 tap_pp stack_2 VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN15 stack_2 shape_pn VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP16 node_a bridge_gate X VDD sg13_lv_pmos m=1 w=2u l=0.13u ng=2
MP17 node_a gate_pp VDD VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
MN17 node_a gate_pn VSS VSS sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MP18 node_b gate_np VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MN18 node_b gate_nn VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
MP19 X node_a VDD VDD sg13_lv_pmos m=1 w=14.40u l=0.13u ng=16
MN19 X node_b VSS VSS sg13_lv_nmos m=1 w=9.44u l=0.13u ng=16
.ENDS
