CONFIG := signoff/echolp.toml
CORNER ?= tt
PYTHON ?= python3
SIM := signoff sim $(CONFIG)

.PHONY: all top budget step test pytest signoff pending blocks crossings clean

all: top

top: cells/echolp.spice

cells/echolp.spice: cells/make_top.py model/budget.py
	$(PYTHON) cells/make_top.py $@

budget:
	$(PYTHON) model/budget.py doc/budget.md

step: top
	$(SIM) step --corner $(CORNER) --out build/step -j 1

pytest:
	$(PYTHON) -m pytest -q tests

signoff: top
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: top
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
