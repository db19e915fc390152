* an inverter with a wire resistor, which the probe does not read
.subckt INV Y A VDD VSS
X0 VSS A Yi VSS sg13_lv_nmos w=0.74u l=0.13u
X1 VDD A Yi VDD sg13_lv_pmos w=1.12u l=0.13u
R0 Yi Y 12.5
.ends INV
