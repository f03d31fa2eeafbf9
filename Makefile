# Agaris make targets

PYTHON ?= python3
CORNER ?= tt
NDIV ?= 16
SETUP := runs/.setup

# refuse a divide ratio that the loop cannot run
ifneq ($(filter loop layout,$(or $(MAKECMDGOALS),loop)),)
ifeq ($(and $(filter 1,$(words $(NDIV))),$(filter 12 14 16,$(NDIV))),)
$(error NDIV must be 12, 14 or 16, not "$(NDIV)")
endif
endif

.PHONY: loop model test bands behavioural signoff pending clean gds layout crossings

loop: $(SETUP)
	$(PYTHON) -m agaris.bench.loop --corner $(CORNER) --ndiv $(NDIV)

model: $(SETUP)
	$(PYTHON) -m agaris.bench.model --corner $(CORNER) --sources

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

bands: gds $(SETUP)
	for corner in tt ss ff; do $(PYTHON) -m agaris.bench.vco --corner $$corner --extracted --table || exit 1; done

# each block's shortest bench at the range crossings, outside CI
crossings: gds $(SETUP)
	$(PYTHON) -m agaris.crossings

behavioural: $(SETUP)
	$(PYTHON) -m agaris.bench.behavioural

# the drawn ring: GDS, picture and the benches' netlist
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

gds: build/pex/vco.spice

build/pex/vco.magic.spice: layout/vco.tcl layout/picture.py
	rm -f build/gds/vco.gds $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vco.tcl < /dev/null
	test -s build/gds/vco.gds && test -s $@

build/pex/vco.spice: build/pex/vco.magic.spice circuits/vco.sp agaris/pex.py
	$(PYTHON) -m agaris.pex $< $@ --schematic circuits/vco.sp --cell vco

layout: gds $(SETUP)
	$(PYTHON) -m agaris.bench.loop --corner $(CORNER) --ndiv $(NDIV) --extracted

signoff: $(SETUP)
	signoff run signoff/agaris.toml

pending:
	@cat signoff/pending

# install the Python packages once per checkout
$(SETUP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p runs && touch $@

clean:
	rm -rf build runs spec
