SHELL := /bin/bash

CELLS := CKINV_X6 CKBUF_X8 SCEBUF_X16

# cells that are drawn and checked before they are characterised
LAYOUT_CELLS := CRBUF_X16
DRAWN := $(CELLS) $(LAYOUT_CELLS)

KIT_CELLS := sg13g2_buf_2 sg13g2_buf_16
CORNERS := typ_1p20V_25C slow_1p08V_125C
TYPICAL := typ_1p20V_25C
JOBS ?= $(shell nproc)

# The flow's steps are not safe to run in parallel, so its make takes one job and each tool NUM_CORES threads.
FLOW_JOBS := 1

PYTHON := .venv/bin/python
HDL21 := .venv-hdl21/bin/python
export PDK_ROOT
export PDK := ihp-sg13g2
export PYTHONDONTWRITEBYTECODE := 1

TOOL := wisket/rules.py wisket/netlist.py wisket/geometry.py wisket/stick.py wisket/shapes.py wisket/draw.py wisket/route.py wisket/lef.py rules/sg13g2.toml

CDL := $(DRAWN:%=build/cdl/%.cdl)
STICK := $(DRAWN:%=build/stick/%.json)
GDS := $(DRAWN:%=build/gds/%.gds)
LEF := $(DRAWN:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIB := $(CORNERS:%=build/lib/wisket_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
KIT_EXTRACTED := $(KIT_CELLS:%=build/extracted/%.spice)
CHARACTERISER := wisket/char.py wisket/measure.py hdl/library.toml signoff/wisket.toml signoff/wisket.limits.toml
BLOCK := block/config.mk block/demonstrator.v block/constraint.sdc block/keep.tcl block/release.tcl
FLOW_RESULTS := build/block/flow/results/ihp-sg13g2/demonstrator/base

CASE_CHECKS := drc,lvs,lef

TIMED = start=$$(date +%s); $(1); status=$$?; echo "$(2) took $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all cells models interpolation block views test pytest signoff cases clean
.SECONDARY:

all:
	@$(call TIMED,$(MAKE) --no-print-directory cells,make cells)
	@$(call TIMED,$(MAKE) --no-print-directory models,make models)
	@$(call TIMED,$(MAKE) --no-print-directory block,make block)

cells: $(CDL) $(STICK) $(GDS) $(LEF)

models: $(LIB) $(VERILOG) $(KIT_EXTRACTED)

block: build/block/6_final.odb

.venv/done: requirements.txt
	rm -rf .venv
	python3.11 -m venv .venv
	.venv/bin/pip install --quiet --no-input --disable-pip-version-check -r requirements.txt
	touch $@

.venv-hdl21/done: hdl/requirements.txt
	rm -rf .venv-hdl21
	python3.11 -m venv .venv-hdl21
	.venv-hdl21/bin/pip install --quiet --no-input --disable-pip-version-check -r hdl/requirements.txt
	touch $@

build/cdl/%.cdl: hdl/%.py hdl/export.py .venv-hdl21/done
	$(HDL21) hdl/export.py $* $@

build/stick/%.json: build/cdl/%.cdl hdl/library.toml $(TOOL) .venv/done
	$(PYTHON) -m wisket.stick $< $* $@ build/stick/$*.svg --table hdl/library.toml

build/gds/%.gds: build/stick/%.json $(TOOL) .venv/done
	$(PYTHON) -m wisket.draw $< $@

build/lef/%.lef: build/gds/%.gds build/stick/%.json $(TOOL) .venv/done
	$(PYTHON) -m wisket.lef $< build/stick/$*.json $@

build/extracted/%.spice: build/gds/%.gds build/cdl/%.cdl signoff/wisket.toml
	signoff extract signoff/wisket.toml $*

# the kit cells that the benches drive and compare, extracted from the kit's layout
build/extracted/sg13g2_%.spice: signoff/wisket.toml
	signoff extract signoff/wisket.toml sg13g2_$*

build/char/done: $(EXTRACTED) $(CHARACTERISER) .venv/done
	$(PYTHON) -m wisket.char --jobs $(JOBS) $(CELLS)
	touch $@

build/lib/wisket_%.lib: build/char/done $(CELLS:%=build/gds/%.gds) wisket/liberty.py wisket/area.py
	$(PYTHON) -m wisket.liberty $* $(CELLS)

build/verilog/%.v: build/lib/wisket_$(TYPICAL).lib wisket/verilog.py
	$(PYTHON) -m wisket.verilog $< $*

interpolation: build/interpolation/done

build/interpolation/done: $(LIB) $(EXTRACTED) wisket/interpolation.py $(CHARACTERISER) .venv/done
	$(PYTHON) -m wisket.interpolation --jobs $(JOBS) $(CELLS)
	touch $@

build/block/6_final.odb: $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/lef/%.lef) build/lib/wisket_$(TYPICAL).lib $(BLOCK) wisket/block.py .venv/done
	rm -rf build/block
	mkdir -p build/block
	env -u MAKEFLAGS -u MFLAGS $(MAKE) -j $(FLOW_JOBS) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/build/block/flow \
		LIBRARY_CELLS="$(CELLS)" NUM_CORES=$(JOBS) > build/block/flow.log 2>&1 || { tail -n 40 build/block/flow.log; exit 1; }
	cp $(FLOW_RESULTS)/6_final.gds $(FLOW_RESULTS)/6_final.odb build/block/
	$(PYTHON) -m wisket.block build/block/6_final.odb --cells $(CELLS) --registers 64

views: cells models
	mkdir -p views/cdl views/lef views/lib views/verilog
	cp $(CDL) views/cdl/
	cp $(LEF) views/lef/
	cp $(LIB) views/lib/
	cp $(VERILOG) views/verilog/

pytest: cells models interpolation block cases
	$(PYTHON) -m pytest -q tests

signoff: cells models block
	signoff run signoff/wisket.toml

cases: build/cases/done

build/cases/done: $(TOOL) wisket/cases.py $(CDL) $(wildcard tests/fixtures/*.cdl tests/cases/topology/*.cdl) signoff/cases.toml tests/cases/case_misses.toml .venv/done
	$(PYTHON) -m wisket.cases --cells $(DRAWN) --table hdl/library.toml
	touch $@

test: all
	@$(call TIMED,$(MAKE) --no-print-directory interpolation,interpolation check)
	@$(call TIMED,$(MAKE) --no-print-directory pytest,pytest)
	@$(call TIMED,signoff run signoff/wisket.toml | tee build/signoff.txt; test $${PIPESTATUS[0]} -eq 0,signoff run)
	@tail -n 1 build/signoff.txt | grep -qE '^SIGNOFF (PASS|OPEN)'
	@$(call TIMED,$(MAKE) --no-print-directory cases && { signoff run signoff/cases.toml --only $(CASE_CHECKS) | tee build/signoff-cases.txt; test $${PIPESTATUS[0]} -eq 0; },cases and their sign-off)
	$(PYTHON) -m wisket.area signoff/wisket.limits.toml $(DRAWN)

clean:
	rm -rf build
