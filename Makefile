VENV := .venv
PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/.installed
BUILD := build
CELLS := inpair chopper
LUT_STAMP := $(BUILD)/lut/.built

# Each main step prints a line with its name and the time, from which .ci/run takes the minutes per step
step = @echo "=== step $(1) $$(date +%s)"

.PHONY: all venv layout netlist sizes ampcheck study lut lutcheck lut-plots opcheck signoff test clean

all: lutcheck opcheck sizes ampcheck study signoff

# The venv is made and filled on first use, so a fresh clone needs only make all and make test. It
# has no prerequisite, because the faults run make in a copy of the project, whose file times must not
# start a new install
venv: $(INSTALLED)

$(INSTALLED):
	$(call step,install)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

layout: $(CELLS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: design/cells.sizes.json $(wildcard gilt/layout/*.py) gilt/sizing.py | $(INSTALLED)
	$(PYTHON) -m gilt.layout $(BUILD)/gds $*

netlist: $(CELLS:%=$(BUILD)/netlist/%.spice) $(BUILD)/netlist/chopamp.spice

$(BUILD)/netlist/%.spice: design/cells.sizes.json design/chopamp.sizes.json $(wildcard gilt/netlist/*.py) gilt/sizing.py | $(INSTALLED)
	$(PYTHON) -m gilt.netlist $(BUILD)/netlist $*

# The amplifier's sizing record is rebuilt into build/amp and compared with the committed one by signoff
sizes: lut
	$(call step,sizes)
	$(PYTHON) -m gilt.amp --out $(BUILD)/amp --record $(BUILD)/amp/chopamp.sizes.json

ampcheck: lut netlist
	$(call step,ampcheck)
	$(PYTHON) -m gilt.amp.check --netlist $(BUILD)/netlist/chopamp.spice --out $(BUILD)/ampcheck

study: lut
	$(call step,study)
	$(PYTHON) -m gilt.amp.study $(BUILD)/study

lut: $(LUT_STAMP)

$(LUT_STAMP): gilt/lut/grid.py gilt/lut/build.py gilt/spice/__init__.py | $(INSTALLED)
	$(call step,tables)
	$(PYTHON) -m gilt.lut.build --out $(BUILD)/lut
	touch $@

lutcheck: lut
	$(call step,lutcheck)
	$(PYTHON) -m gilt.lut.check --lut $(BUILD)/lut --out $(BUILD)/lutcheck

# opcheck reads the tables but does not rebuild them, because the faults run it in a copy of the
# project whose file times may make the tables look stale
opcheck: | $(INSTALLED)
	$(call step,opcheck)
	$(PYTHON) -m gilt.sizer.opcheck --lut $(BUILD)/lut --out $(BUILD)/opcheck --cells --amp \
		--cases tests/cases/opcheck.cases.json

lut-plots: lut
	$(PYTHON) -m gilt.lut.plots $(BUILD)/lut-plots

signoff: layout netlist
	$(call step,signoff)
	signoff run signoff/chopamp.toml

# -rxX prints the reason of every listed miss (xfail) and of every case that passes against its listing
test: lut netlist
	$(call step,pytest)
	$(PYTHON) -m pytest -q -rxX

clean:
	rm -rf $(BUILD)
