* an inverter of two fingers a device, written with continuation lines, comments and capacitors
.subckt INV Y A VDD VSS
X0 VSS A Y VSS sg13_lv_nmos w=0.74u
+ l=0.13u
* the second finger the other way round
X1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X2 VDD A Y VDD sg13_lv_pmos w = 1.12u l = 0.13u m=2
Cw0 A Y 1.3e-16
Cw1 Y VSS 2.1f
.ends INV
