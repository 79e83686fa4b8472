PYTHON ?= python3
CORNER ?= tt

.PHONY: test signoff tables capacitors sim

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/pudrix.toml

tables:
	$(PYTHON) -m pudrix.tables

capacitors:
	$(PYTHON) -m pudrix.capacitors

sim:
	signoff sim signoff/pudrix.toml $(BENCH) --corner $(CORNER)
