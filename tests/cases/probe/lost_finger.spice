* an inverter with one of its four pull-down fingers lost
.subckt INV Y A VDD VSS
X0 VSS A Y VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X2 VSS A Y VSS sg13_lv_nmos w=0.74u l=0.13u
X3 VDD A Y VDD sg13_lv_pmos w=4.48u l=0.13u
.ends INV
