* an inverter with a width that is not a number
.subckt INV Y A VDD VSS
X0 VSS A Y VSS sg13_lv_nmos w=0.74uu l=0.13u
X1 VDD A Y VDD sg13_lv_pmos w=1.12u l=0.13u
.ends INV
