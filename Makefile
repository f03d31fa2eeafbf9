# Agaris make targets

PYTHON ?= python3
CORNER ?= tt
SETUP := runs/.setup

.PHONY: loop model test bands behavioural signoff pending clean

loop: $(SETUP)
	$(PYTHON) -m agaris.bench.loop --corner $(CORNER)

model: $(SETUP)
	$(PYTHON) -m agaris.bench.model --corner $(CORNER) --sources

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

bands: $(SETUP)
	for corner in tt ss ff; do $(PYTHON) -m agaris.bench.vco --corner $$corner || exit 1; done

behavioural: $(SETUP)
	$(PYTHON) -m agaris.bench.behavioural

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
