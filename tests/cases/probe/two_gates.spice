* an output device whose fingers sit on two gate nets
.subckt SPLIT X A VDD VSS
X0 VSS gn X VSS sg13_lv_nmos w=0.74u l=0.13u
X1 X gp VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X2 VDD gp X VDD sg13_lv_pmos w=1.12u l=0.13u
X3 gp A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X4 gp A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X5 gn A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X6 gn A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends SPLIT
