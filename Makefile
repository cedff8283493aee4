CONFIG := signoff/echolp.toml
CORNER ?= tt
PYTHON ?= python3
SIM := signoff sim $(CONFIG)

.PHONY: all top budget step test pytest signoff pending blocks crossings clean

all: top

# PYTHON PACKAGES
# A stamp in build/ records that requirements.txt was installed into $(PYTHON), so a fresh clone
# gets numpy and scipy before the first model or post script runs.
PACKAGES := build/python-packages.stamp

$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

top: cells/echolp.spice

cells/echolp.spice: cells/make_top.py model/budget.py | $(PACKAGES)
	$(PYTHON) cells/make_top.py $@

budget: $(PACKAGES)
	$(PYTHON) model/budget.py doc/budget.md

step: top $(PACKAGES)
	$(SIM) step --corner $(CORNER) --out build/step -j 1

pytest: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

signoff: top
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: top $(PACKAGES)
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG); status=$$?; echo "signoff/pending:"; cat signoff/pending; exit $$status

# BLOCK BENCHES
BLOCKS := ota_block clkgen_block tgate_block bias_block

blocks:
	for bench in $(BLOCKS); do for corner in tt ss_cold ff_hot; do \
	  $(SIM) $$bench --corner $$corner --out build/blocks/$$bench-$$corner -j 1 || exit 1; done; done

crossings:
	for bench in $(BLOCKS); do \
	  $(SIM) $$bench --corner ff_hot --at vdd=1.08 --out build/crossings/$$bench-ff_hot-1v08 -j 1 || exit 1; done

clean:
	rm -rf build

# LAYOUT RULES
RULES_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: rules

rules: layout
	$(RULES_PYTHON) layout/rules.py build/layout/ota.gds --cell ota
