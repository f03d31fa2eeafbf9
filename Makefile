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

.PHONY: loop model test bands behavioural signoff pending clean gds layout bist datasheet flow crossings chain

loop: $(SETUP)
	$(PYTHON) -m agaris.bench.loop --corner $(CORNER) --ndiv $(NDIV)

model: $(SETUP)
	$(PYTHON) -m agaris.bench.model --corner $(CORNER) --sources

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

# one corner at a time, then the table and doc/bands.md from the three run folders,
# labelled with the commit that make started on
BANDS_COMMIT := $(shell git describe --always --dirty 2>/dev/null || echo "an unknown commit")

bands: gds $(SETUP)
	rm -rf runs/bands
	for corner in tt ss ff; do \
	  mkdir -p runs/bands/$$corner && \
	  $(PYTHON) -m agaris.bench.vco --corner $$corner --extracted --table --run runs/bands/$$corner \
	    > runs/bands/$$corner/figures.txt || exit 1; \
	  cat runs/bands/$$corner/figures.txt; \
	done
	$(PYTHON) -m agaris.bands runs/bands --run "make bands at $(BANDS_COMMIT)"

# the datasheet from a sign-off run's values and the recorded results in doc/results
DATASHEET_FROM ?= build/signoff
DATASHEET_RUN ?= the sign-off run in $(DATASHEET_FROM)

datasheet: $(SETUP)
	$(PYTHON) -m agaris.datasheet --signoff $(DATASHEET_FROM) --run "$(DATASHEET_RUN)"

# each block's shortest bench at the range crossings, outside CI
crossings: gds $(SETUP)
	$(PYTHON) -m agaris.crossings

# the divider chain from the ring at the bands and levels that the band search visits, at the
# sign-off corners and every range crossing, outside CI
CHAIN_JOBS ?= 2

chain: gds $(SETUP)
	$(PYTHON) -m agaris.chain --jobs $(CHAIN_JOBS)

behavioural: $(SETUP)
	$(PYTHON) -m agaris.bench.behavioural

# duty and frequency sweep into the monitor at tt, recorded in doc/results/bist.csv
bist: $(SETUP)
	$(PYTHON) -m agaris.bist

# the whole transistor loop at tt with 18 mV of 1 MHz on vdd after lock, and its quiet
# control, recorded in doc/results/ripple.csv
.PHONY: ripple

ripple: gds $(SETUP)
	$(PYTHON) -m agaris.ripple --corner $(CORNER)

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

# the control logic through the OpenROAD flow, its sign-off reports and the reset test in gates
flow: $(SETUP)
	$(PYTHON) -m agaris.bench.flow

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
