PYTHON ?= python3
CORNER ?= tt
JOBS ?= 2
SAMPLES ?= 20

.PHONY: test signoff tables capacitors sim layout layout-png model crossings mismatch

test:
	$(PYTHON) -m pytest -q tests

signoff: layout model
	status=0; for configuration in signoff/pudrix_gm.toml signoff/pudrix.toml; do signoff run $$configuration || status=1; done; exit $$status

tables:
	$(PYTHON) -m pudrix.tables

# the drawn cell's extraction: signoff extract signoff/pudrix_gm.toml, then TRANSCONDUCTOR=build/extracted/pudrix_gm.spice
capacitors:
	$(PYTHON) -m pudrix.capacitors $(if $(TRANSCONDUCTOR),--transconductor $(TRANSCONDUCTOR))

sim: model
	signoff sim signoff/pudrix.toml $(BENCH) --corner $(CORNER)

layout:
	$(PYTHON) layout/pudrix_gm.py

model: build/model/pudrix_gm.osdi

build/model/pudrix_gm.osdi: model/pudrix_gm.va
	mkdir -p build/model
	openvaf $< -o $@

layout-png: layout
	klayout -b -rd gds=build/layout/pudrix_gm.gds -rd png=layout/pudrix_gm.png -r layout/picture.py

# short runs: ONLY=sf CROSSING_BENCHES=integrator, or MISMATCH_BENCHES=offset SAMPLES=4
crossings:
	$(PYTHON) -m pudrix.crossings crossings --jobs $(JOBS) $(if $(ONLY),--only $(ONLY)) $(if $(CROSSING_BENCHES),--benches $(CROSSING_BENCHES))

mismatch:
	$(PYTHON) -m pudrix.crossings mismatch --jobs $(JOBS) --samples $(SAMPLES) $(if $(MISMATCH_BENCHES),--benches $(MISMATCH_BENCHES))
