SHELL := /bin/bash

CELLS := CKINV_X6 CKBUF_X8

PYTHON := .venv/bin/python
HDL21 := .venv-hdl21/bin/python
export PDK_ROOT
export PDK := ihp-sg13g2
export PYTHONDONTWRITEBYTECODE := 1

TOOL := $(wildcard wisket/*.py) rules/sg13g2.toml

CDL := $(CELLS:%=build/cdl/%.cdl)
STICK := $(CELLS:%=build/stick/%.json)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)

TIMED = start=$$(date +%s); $(1); status=$$?; echo "$(2) took $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all cells views test pytest signoff clean
.SECONDARY:

all:
	@$(call TIMED,$(MAKE) --no-print-directory cells,make cells)

cells: $(CDL) $(STICK) $(GDS) $(LEF)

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

test: all
	@$(call TIMED,$(MAKE) --no-print-directory pytest,pytest)
	@$(call TIMED,signoff run signoff/wisket.toml | tee build/signoff.txt; test $${PIPESTATUS[0]} -eq 0,signoff run)
	@tail -n 1 build/signoff.txt | grep -qE '^SIGNOFF (PASS|OPEN)'
	$(PYTHON) -m wisket.area signoff/wisket.limits.toml $(CELLS)

clean:
	rm -rf build
