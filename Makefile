PYTHON ?= python3
CORNER ?= tt

.PHONY: test signoff tables sim crossings

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/pudrix.toml

tables:
	$(PYTHON) -m pudrix.tables

sim:
	signoff sim signoff/pudrix.toml $(BENCH) --corner $(CORNER)
