KITS ?= sky130 sg13g2
KIT ?= sky130
SEED ?= 23
COUNT ?= 80
VENV := .venv
PY := $(VENV)/bin/python
# kits whose amplifier has a sizing record
BLOCK_KITS := sky130
CONFIGS := $(foreach kit,$(KITS),signoff/devices_$(kit).toml signoff/passives_$(kit).toml) \
	$(foreach kit,$(BLOCK_KITS),signoff/ota_$(kit).toml)

.PHONY: all venv views structure lefs signoff test benchmark clean draw case gmid gmid-plots gain-study sizing datasheet-corners layout-picture

all: venv
	@for kit in $(KITS); do $(MAKE) --no-print-directory views KIT=$$kit || exit 1; done

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

views: venv
	$(PY) -m jarlay.views --kit $(KIT) --out build
	$(if $(filter $(KIT),$(BLOCK_KITS)),$(PY) -m jarlay.blocks.ota --kit $(KIT) --out build)
	$(if $(filter $(KIT),$(BLOCK_KITS)),$(PY) -m jarlay.blocks.extract --kit $(KIT) --out build)

structure: venv
	$(PY) -m jarlay.structure --kit $(KIT) build/$(KIT)/gds

# committed LEFs, held to the built ones by [[rebuilt]]
lefs: views
	mkdir -p views/$(KIT) && cp build/$(KIT)/lef/*.lef views/$(KIT)/

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# gm/ID tables of every kit, rebuilt when the sweep or a kit table changes
GMID_STAMP := build/gmid/tables.json
gmid: $(GMID_STAMP)

$(GMID_STAMP): $(VENV)/.installed jarlay/sizing/gmid.py $(wildcard jarlay/kits/*.toml)
	$(PY) -m jarlay.sizing.gmid $(foreach kit,$(KITS),--kit $(kit)) --out build/gmid

# plots and datasheet of the tables, committed
gmid-plots: $(GMID_STAMP)
	$(PY) -m jarlay.sizing.plots --tables build/gmid --out doc/datasheets --commit "$$(git describe --always --dirty)"

gain-study: $(GMID_STAMP)
	$(PY) -m jarlay.sizing.gain_study $(foreach kit,$(KITS),--kit $(kit)) --tables build/gmid --out doc/sizing/gain_study.md \
		--commit "$$(git describe --always --dirty)"

# the amplifier's sizing record and bench stimulus, committed
sizing: $(GMID_STAMP)
	$(PY) -m jarlay.sizing.ota --kit $(KIT) --tables build/gmid --out designs

# the amplifier's datasheet and its plots, committed, from signoff sim runs at the 17 corners on the schematic and,
# once the configuration names a layout, on the extracted netlist
datasheet-corners: views
	$(PY) -m jarlay.blocks.datasheet --kit $(KIT) --out doc/datasheets --commit "$$(git describe --always --dirty)"

# a picture of the amplifier's layout, committed beside its datasheet
layout-picture: views
	$(PY) -m jarlay.blocks.picture --kit $(KIT) --gds build/$(KIT)/gds/ota.gds --cell ota \
		--out doc/datasheets/ota_$(KIT)_layout.png --commit "$$(git describe --always --dirty)"

test: venv $(GMID_STAMP)
	@for kit in $(KITS); do $(MAKE) --no-print-directory views KIT=$$kit || exit 1; done
	$(PY) -m pytest -q
	@for kit in $(KITS); do $(MAKE) --no-print-directory structure KIT=$$kit || exit 1; done
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "open items (signoff/pending):"; grep -v '^#' signoff/pending | grep -v '^$$'; exit $$status

benchmark: venv
	@for kit in $(KITS); do $(PY) -m jarlay.views --kit $$kit --out build/benchmark --time || exit 1; done

clean:
	rm -rf build

# a random draw of mos, pair and mirror points, outside CI
draw: venv
	$(PY) -m jarlay.draw --kit $(KIT) --seed $(SEED) --count $(COUNT) --out build/draw/s$(SEED)
	signoff run build/draw/s$(SEED)/draw.toml --only drc,lvs,lef

# the points of a case file through the same checks, outside CI
CASE ?= tests/cases/cap_rings_sg13g2.json
CASE_OUT = build/case/$(basename $(notdir $(CASE)))
case: venv
	$(PY) -m jarlay.draw --kit $(KIT) --case $(CASE) --out $(CASE_OUT)
	signoff run $(CASE_OUT)/draw.toml --only drc,lvs,lef

# the crossings of the specification's ranges, outside CI, with the bench of every primitive that has one.
# at tt on one core, mirror takes 15 s and pair 29 s on sky130 (6 s and 8 s on sg13g2), caps 3 s and
# string 6 s (2 s and 5 s).
CROSSING_BENCHES ?= devices=mirror devices=pair passives=caps passives=string
.PHONY: crossings
crossings: views
	$(PY) -m jarlay.crossings --kit $(KIT) --commit "$$(git describe --always --dirty)" $(foreach pair,$(CROSSING_BENCHES),--bench $(pair))
