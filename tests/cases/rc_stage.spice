* ideal switched RC stage, pulled up through 1 kohm and down through 2 kohm
.subckt RC_STAGE X A VDD VSS
sup VDD X A VSS up
sdown X VSS VSS A down
cin A VSS 5f
.model up sw vt=0.6 vh=0 ron=1k roff=1t
.model down sw vt=-0.6 vh=0 ron=2k roff=1t
.ends RC_STAGE
