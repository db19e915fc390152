.SUBCKT CRBUF_CORE_X4 X PPG PNG NPG NNG VDD VSS
*.PININFO PPG:I PNG:I NPG:I NNG:I X:O VDD:B VSS:B
MP_P X node_a VDD VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=1
MN_N X node_b VSS VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=1
MP_PP node_a PPG VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN_PN node_a PNG VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP_NP node_b NPG VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MN_NN node_b NNG VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP_BRIDGE X bridge_en_b node_a VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP0 png_b PNG VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 png_b PNG VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP1 x_b X VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN1 x_b X VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP2 x_sense x_b VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN2 x_sense x_b VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP3 bridge_en_b PPG VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP4 bridge_en_b png_b VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP5 bridge_en_b NNG VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP6 bridge_en_b x_sense VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MN3 bridge_en_b PPG n1 VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN4 n1 png_b n2 VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN5 n2 NNG n3 VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MN6 n3 x_sense VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
.ENDS
