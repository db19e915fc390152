* an inverter with a thick-oxide pull-down, which is no sg13_lv device
.subckt INV Y A VDD VSS
X0 VSS A Y VSS sg13_hv_nmos w=0.74u l=0.45u
X1 VDD A Y VDD sg13_lv_pmos w=1.12u l=0.13u
.ends INV
