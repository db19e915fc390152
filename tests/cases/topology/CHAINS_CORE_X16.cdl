.SUBCKT CHAINS_CORE_X16 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MP0 sh1 A VDD VDD sg13_lv_pmos m=1 w=0.3u l=130.00n ng=1
MN0 sh1 A VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.6u ng=1
MP1 sh2 A VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.6u ng=1
MN1 sh2 A VSS VSS sg13_lv_nmos m=1 w=0.3u l=130.00n ng=1
MP2 pp1 sh1 VDD VDD sg13_lv_pmos m=1 w=0.56u l=130.00n ng=1
MN2 pp1 sh1 VSS VSS sg13_lv_nmos m=1 w=0.37u l=130.00n ng=1
MP3 ppg pp1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN3 ppg pp1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP4 pn1 sh2 VDD VDD sg13_lv_pmos m=1 w=0.56u l=130.00n ng=1
MN4 pn1 sh2 VSS VSS sg13_lv_nmos m=1 w=0.37u l=130.00n ng=1
MP5 png pn1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN5 png pn1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP6 np1 sh1 VDD VDD sg13_lv_pmos m=1 w=0.56u l=130.00n ng=1
MN6 np1 sh1 VSS VSS sg13_lv_nmos m=1 w=0.37u l=130.00n ng=1
MP7 npg np1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN7 npg np1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP8 nn1 sh2 VDD VDD sg13_lv_pmos m=1 w=0.56u l=130.00n ng=1
MN8 nn1 sh2 VSS VSS sg13_lv_nmos m=1 w=0.37u l=130.00n ng=1
MP9 nng nn1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN9 nng nn1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP_P X node_a VDD VDD sg13_lv_pmos m=1 w=14.4u l=130.00n ng=1
MN_N X node_b VSS VSS sg13_lv_nmos m=1 w=9.44u l=130.00n ng=1
MP_PP node_a ppg VDD VDD sg13_lv_pmos m=1 w=0.5u l=130.00n ng=1
MN_PN node_a png VSS VSS sg13_lv_nmos m=1 w=1.2u l=130.00n ng=1
MP_NP node_b npg VDD VDD sg13_lv_pmos m=1 w=1.0u l=130.00n ng=1
MN_NN node_b nng VSS VSS sg13_lv_nmos m=1 w=0.5u l=130.00n ng=1
MP_BRIDGE X bridge_en_b node_a VDD sg13_lv_pmos m=1 w=2.0u l=130.00n ng=2
MP10 png_b png VDD VDD sg13_lv_pmos m=1 w=0.3u l=130.00n ng=1
MN10 png_b png VSS VSS sg13_lv_nmos m=1 w=0.3u l=130.00n ng=1
MP11 x_b X VDD VDD sg13_lv_pmos m=1 w=0.3u l=130.00n ng=1
MN11 x_b X VSS VSS sg13_lv_nmos m=1 w=0.3u l=130.00n ng=1
MP12 x_sense x_b VDD VDD sg13_lv_pmos m=1 w=0.3u l=130.00n ng=1
MN12 x_sense x_b VSS VSS sg13_lv_nmos m=1 w=0.3u l=130.00n ng=1
MP13 bridge_en_b ppg VDD VDD sg13_lv_pmos m=1 w=0.8u l=130.00n ng=1
MP14 bridge_en_b png_b VDD VDD sg13_lv_pmos m=1 w=0.8u l=130.00n ng=1
MP15 bridge_en_b nng VDD VDD sg13_lv_pmos m=1 w=0.8u l=130.00n ng=1
MP16 bridge_en_b x_sense VDD VDD sg13_lv_pmos m=1 w=0.8u l=130.00n ng=1
MN13 bridge_en_b ppg e1 VSS sg13_lv_nmos m=1 w=0.6u l=130.00n ng=1
MN14 e1 png_b e2 VSS sg13_lv_nmos m=1 w=0.6u l=130.00n ng=1
MN15 e2 nng e3 VSS sg13_lv_nmos m=1 w=0.6u l=130.00n ng=1
MN16 e3 x_sense VSS VSS sg13_lv_nmos m=1 w=0.6u l=130.00n ng=1
.ENDS
