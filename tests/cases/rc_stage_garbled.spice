* a garbled device line
.subckt RC_STAGE X A VDD VSS
sup VDD X A VSS nomodel
.ends RC_STAGE
