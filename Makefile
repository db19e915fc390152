SHELL := /bin/bash

CELLS := CKINV_X6 CKBUF_X8

PYTHON := .venv/bin/python
HDL21 := .venv-hdl21/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PYTHONDONTWRITEBYTECODE := 1

TOOL := $(wildcard wisket/*.py) rules/sg13g2.toml

CDL := $(CELLS:%=build/cdl/%.cdl)
STICK := $(CELLS:%=build/stick/%.json)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)

.PHONY: all cells views test pytest signoff clean
.SECONDARY:

all: cells

cells: $(CDL) $(STICK) $(GDS) $(LEF)

.venv/done: requirements.txt
	rm -rf .venv
	python3.11 -m venv .venv
	.venv/bin/pip install --quiet --no-input -r requirements.txt
	touch $@

.venv-hdl21/done: hdl/requirements.txt
	rm -rf .venv-hdl21
	python3.11 -m venv .venv-hdl21
	.venv-hdl21/bin/pip install --quiet --no-input -r hdl/requirements.txt
	touch $@

build/cdl/%.cdl: hdl/%.py hdl/export.py .venv-hdl21/done
	$(HDL21) hdl/export.py $* $@

build/stick/%.json: build/cdl/%.cdl $(TOOL) .venv/done
	$(PYTHON) -m wisket.stick $< $* $@ build/stick/$*.svg

build/gds/%.gds: build/stick/%.json $(TOOL) .venv/done
	$(PYTHON) -m wisket.draw $< $@

build/lef/%.lef: build/gds/%.gds build/stick/%.json $(TOOL) .venv/done
	$(PYTHON) -m wisket.lef $< build/stick/$*.json $@

views: cells
	mkdir -p views/cdl views/lef
	cp $(CDL) views/cdl/
	cp $(LEF) views/lef/

pytest: cells
	$(PYTHON) -m pytest -q tests

signoff: cells
	signoff run signoff/wisket.toml

test: cells
	@start=$$(date +%s); $(MAKE) --no-print-directory pytest; status=$$?; \
	echo "pytest took $$(( $$(date +%s) - start )) s"; test $$status -eq 0
	@start=$$(date +%s); signoff run signoff/wisket.toml | tee build/signoff.txt; \
	status=$${PIPESTATUS[0]}; echo "signoff took $$(( $$(date +%s) - start )) s"; \
	test $$status -eq 0 && tail -n 1 build/signoff.txt | grep -qE '^SIGNOFF (PASS|OPEN)'

clean:
	rm -rf build
