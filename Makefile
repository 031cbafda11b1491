PYTHON ?= .venv/bin/python
BUILD := build
CELLS := inpair chopper

.PHONY: all layout netlist signoff test clean

all: signoff

layout: $(CELLS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: design/cells.sizes.json $(wildcard gilt/layout/*.py) gilt/sizing.py
	$(PYTHON) -m gilt.layout $(BUILD)/gds $*

netlist: $(CELLS:%=$(BUILD)/netlist/%.spice)

$(BUILD)/netlist/%.spice: design/cells.sizes.json $(wildcard gilt/netlist/*.py) gilt/sizing.py
	$(PYTHON) -m gilt.netlist $(BUILD)/netlist $*

signoff: layout netlist
	signoff run signoff/chopamp.toml

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf $(BUILD)
