.SUBCKT CHAIN101 X A VDD VSS
MP0 net1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 net1 A VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP1 net2 net1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 net2 net1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP2 net3 net2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN2 net3 net2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP3 net4 net3 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN3 net4 net3 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP4 net5 net4 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN4 net5 net4 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP5 net6 net5 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN5 net6 net5 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP6 net7 net6 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN6 net7 net6 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP7 net8 net7 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN7 net8 net7 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP8 net9 net8 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN8 net9 net8 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP9 net10 net9 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN9 net10 net9 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP10 net11 net10 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN10 net11 net10 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP11 net12 net11 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN11 net12 net11 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP12 net13 net12 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN12 net13 net12 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP13 net14 net13 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN13 net14 net13 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP14 net15 net14 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN14 net15 net14 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP15 net16 net15 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN15 net16 net15 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP16 net17 net16 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN16 net17 net16 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP17 net18 net17 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN17 net18 net17 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP18 net19 net18 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN18 net19 net18 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP19 net20 net19 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN19 net20 net19 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP20 net21 net20 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN20 net21 net20 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP21 net22 net21 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN21 net22 net21 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP22 net23 net22 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN22 net23 net22 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP23 net24 net23 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN23 net24 net23 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP24 net25 net24 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN24 net25 net24 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP25 net26 net25 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN25 net26 net25 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP26 net27 net26 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN26 net27 net26 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP27 net28 net27 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN27 net28 net27 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP28 net29 net28 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN28 net29 net28 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP29 net30 net29 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN29 net30 net29 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP30 net31 net30 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN30 net31 net30 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP31 net32 net31 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN31 net32 net31 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP32 net33 net32 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN32 net33 net32 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP33 net34 net33 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN33 net34 net33 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP34 net35 net34 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN34 net35 net34 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP35 net36 net35 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN35 net36 net35 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP36 net37 net36 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN36 net37 net36 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP37 net38 net37 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN37 net38 net37 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP38 net39 net38 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN38 net39 net38 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP39 net40 net39 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN39 net40 net39 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP40 net41 net40 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN40 net41 net40 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP41 net42 net41 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN41 net42 net41 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP42 net43 net42 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN42 net43 net42 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP43 net44 net43 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN43 net44 net43 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP44 net45 net44 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN44 net45 net44 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP45 net46 net45 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN45 net46 net45 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP46 net47 net46 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN46 net47 net46 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP47 net48 net47 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN47 net48 net47 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP48 net49 net48 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN48 net49 net48 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP49 net50 net49 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN49 net50 net49 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP50 net51 net50 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN50 net51 net50 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP51 net52 net51 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN51 net52 net51 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP52 net53 net52 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN52 net53 net52 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP53 net54 net53 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN53 net54 net53 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP54 net55 net54 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN54 net55 net54 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP55 net56 net55 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN55 net56 net55 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP56 net57 net56 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN56 net57 net56 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP57 net58 net57 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN57 net58 net57 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP58 net59 net58 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN58 net59 net58 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP59 net60 net59 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN59 net60 net59 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP60 net61 net60 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN60 net61 net60 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP61 net62 net61 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN61 net62 net61 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP62 net63 net62 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN62 net63 net62 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP63 net64 net63 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN63 net64 net63 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP64 net65 net64 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN64 net65 net64 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP65 net66 net65 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN65 net66 net65 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP66 net67 net66 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN66 net67 net66 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP67 net68 net67 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN67 net68 net67 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP68 net69 net68 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN68 net69 net68 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP69 net70 net69 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN69 net70 net69 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP70 net71 net70 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN70 net71 net70 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP71 net72 net71 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN71 net72 net71 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP72 net73 net72 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN72 net73 net72 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP73 net74 net73 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN73 net74 net73 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP74 net75 net74 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN74 net75 net74 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP75 net76 net75 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN75 net76 net75 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP76 net77 net76 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN76 net77 net76 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP77 net78 net77 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN77 net78 net77 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP78 net79 net78 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN78 net79 net78 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP79 net80 net79 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN79 net80 net79 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP80 net81 net80 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN80 net81 net80 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP81 net82 net81 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN81 net82 net81 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP82 net83 net82 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN82 net83 net82 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP83 net84 net83 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN83 net84 net83 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP84 net85 net84 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN84 net85 net84 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP85 net86 net85 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN85 net86 net85 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP86 net87 net86 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN86 net87 net86 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP87 net88 net87 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN87 net88 net87 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP88 net89 net88 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN88 net89 net88 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP89 net90 net89 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN89 net90 net89 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP90 net91 net90 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN90 net91 net90 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP91 net92 net91 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN91 net92 net91 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP92 net93 net92 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN92 net93 net92 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP93 net94 net93 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN93 net94 net93 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP94 net95 net94 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN94 net95 net94 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP95 net96 net95 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN95 net96 net95 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP96 net97 net96 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN96 net97 net96 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP97 net98 net97 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN97 net98 net97 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP98 net99 net98 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN98 net99 net98 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP99 net100 net99 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN99 net100 net99 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP100 X net100 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN100 X net100 VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
.ENDS
