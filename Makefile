PYTHON ?= .venv/bin/python
BUILD := build
CELLS := inpair chopper
LUT_STAMP := $(BUILD)/lut/.built

.PHONY: all layout netlist sizes ampcheck study lut lutcheck lut-plots opcheck signoff test clean

all: lutcheck opcheck ampcheck signoff

layout: $(CELLS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: design/cells.sizes.json $(wildcard gilt/layout/*.py) gilt/sizing.py
	$(PYTHON) -m gilt.layout $(BUILD)/gds $*

netlist: $(CELLS:%=$(BUILD)/netlist/%.spice) $(BUILD)/netlist/chopamp.spice

$(BUILD)/netlist/%.spice: design/cells.sizes.json design/chopamp.sizes.json $(wildcard gilt/netlist/*.py) gilt/sizing.py
	$(PYTHON) -m gilt.netlist $(BUILD)/netlist $*

# The amplifier's sizing record is rebuilt into build/amp and compared with the committed one by signoff
sizes:
	$(PYTHON) -m gilt.amp --out $(BUILD)/amp --record $(BUILD)/amp/chopamp.sizes.json

ampcheck: netlist
	$(PYTHON) -m gilt.amp.check --netlist $(BUILD)/netlist/chopamp.spice --out $(BUILD)/ampcheck

study:
	$(PYTHON) -m gilt.amp.study $(BUILD)/study

lut: $(LUT_STAMP)

$(LUT_STAMP): gilt/lut/grid.py gilt/lut/build.py gilt/spice/__init__.py
	$(PYTHON) -m gilt.lut.build --out $(BUILD)/lut
	touch $@

lutcheck: lut
	$(PYTHON) -m gilt.lut.check --lut $(BUILD)/lut --out $(BUILD)/lutcheck

# opcheck reads the tables but does not rebuild them, because the faults run it in a copy of the
# project whose file times may make the tables look stale
opcheck:
	$(PYTHON) -m gilt.sizer.opcheck --lut $(BUILD)/lut --out $(BUILD)/opcheck --cells --amp \
		--cases tests/cases/opcheck.cases.json

lut-plots: lut
	$(PYTHON) -m gilt.lut.plots $(BUILD)/lut-plots

signoff: layout netlist
	signoff run signoff/chopamp.toml

test: lut
	$(PYTHON) -m pytest -q

clean:
	rm -rf $(BUILD)
