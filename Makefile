PYTHON ?= python3
CORNER ?= tt
JOBS ?= 2
SAMPLES ?= 20

.PHONY: test signoff tables capacitors sim layout layout-png model crossings mismatch trim-hold model-thd model-ripple noise-breakdown plots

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

# the tuning logic for d_cosim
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

# each process corner's trim code held over supply and temperature, for the Trim hold section of Behavioural model
trim-hold: layout model
	$(PYTHON) -m pudrix.trimhold record --jobs $(JOBS)

# the model filter's THD against amplitude and its rejection of a buck ripple, for the Behavioural model page
model-thd: layout model
	$(PYTHON) -m pudrix.model_runs thd --jobs $(JOBS)

model-ripple: layout model
	$(PYTHON) -m pudrix.model_runs ripple --jobs $(JOBS)

# the datasheet's noise breakdown runs on the schematic, whose devices keep their names in the extraction's place
noise-breakdown: model
	signoff sim pudrix/datasheet.toml noise_breakdown --corner tt --schematic --out build/signoff/noise_breakdown

# the datasheet's plots from a signoff run of the filter and the model runs, SPEC=build/signoff/pudrix/spec by default
plots: layout-png
	$(PYTHON) -m pudrix.plots $(if $(SPEC),--spec $(SPEC))
