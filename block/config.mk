export DESIGN_NAME = demonstrator
export PLATFORM = ihp-sg13g2

BLOCK := $(dir $(abspath $(DESIGN_CONFIG)))
PROJECT := $(abspath $(BLOCK)..)

export VERILOG_FILES = $(BLOCK)demonstrator.v
export SDC_FILE = $(BLOCK)constraint.sdc

export LIBRARY_CELLS
export ADDITIONAL_LEFS = $(foreach cell,$(LIBRARY_CELLS),$(PROJECT)/build/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(LIBRARY_CELLS),$(PROJECT)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(PROJECT)/build/lib/wisket_typ_1p20V_25C.lib
export DONT_USE_CELLS = $(LIBRARY_CELLS) sg13g2_dfrbpq_1 sg13g2_dfrbpq_2

export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140

export POST_SYNTH_TCL = $(BLOCK)keep.tcl
export PRE_PDN_TCL = $(BLOCK)release.tcl
export POST_PDN_TCL = $(BLOCK)keep.tcl

export OR_SEED = 1

# Name the clock port's net as the only root: it has one sink, so clock tree
# synthesis inserts nothing and the last library cell drives the register.
export CTS_ARGS = -clk_nets clk -repair_clock_nets
