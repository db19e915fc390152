* SPLIT of tests/fixtures/SPLIT.cdl with the devices written as the kit's model subcircuits
.subckt SPLIT X A VDD VSS
XP0 gp A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN0 gp A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP1 gn A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN1 gn A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP2 X gp VDD VDD sg13_lv_pmos w=17.92u l=0.13u ng=16
XN2 VSS gn X VSS sg13_lv_nmos w=11.84u l=0.13u ng=16
.ends SPLIT
