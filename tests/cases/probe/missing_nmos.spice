* an inverter whose pull-down is missing
.subckt INV Y A VDD VSS
X0 VDD A Y VDD sg13_lv_pmos w=1.12u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends INV
