* a subcircuit header with no end
.subckt RC_STAGE X A VDD VSS
sup VDD X A VSS up
