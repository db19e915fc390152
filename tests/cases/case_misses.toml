WEAK = "fails lvs, as MN0 is drawn with a length of 0.13 um against 0.5 um in the schematic"
