PYTHON ?= .venv/bin/python
BUILD := build
CELLS := inpair chopper
LUT_STAMP := $(BUILD)/lut/.built

.PHONY: all layout netlist lut lutcheck lut-plots signoff test clean

all: lutcheck signoff

layout: $(CELLS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: design/cells.sizes.json $(wildcard gilt/layout/*.py) gilt/sizing.py
	$(PYTHON) -m gilt.layout $(BUILD)/gds $*

netlist: $(CELLS:%=$(BUILD)/netlist/%.spice)

$(BUILD)/netlist/%.spice: design/cells.sizes.json $(wildcard gilt/netlist/*.py) gilt/sizing.py
	$(PYTHON) -m gilt.netlist $(BUILD)/netlist $*

lut: $(LUT_STAMP)

$(LUT_STAMP): gilt/lut/grid.py gilt/lut/build.py gilt/spice/__init__.py
	$(PYTHON) -m gilt.lut.build --out $(BUILD)/lut
	touch $@

lutcheck: lut
	$(PYTHON) -m gilt.lut.check --lut $(BUILD)/lut --out $(BUILD)/lutcheck

lut-plots: lut
	$(PYTHON) -m gilt.lut.plots $(BUILD)/lut-plots

signoff: layout netlist
	signoff run signoff/chopamp.toml

test: lut
	$(PYTHON) -m pytest -q

clean:
	rm -rf $(BUILD)
