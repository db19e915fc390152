* an inverter whose second finger has lost its bulk terminal
.subckt INV Y A VDD VSS
X0 VSS A Y VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VSS sg13_lv_nmos w=0.74u l=0.13u
X2 VDD A Y VDD sg13_lv_pmos w=1.12u l=0.13u
.ends INV
