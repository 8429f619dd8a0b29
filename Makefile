PYTHON ?= python3
VENV := .venv
CONFIG := signoff/sawtail.toml

.PHONY: setup test pattern signoff build tables layout trim-table crossings

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

test: setup
	$(VENV)/bin/python -m pytest -q tests

# main job: the whole macro's pattern at typical
pattern: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) pattern --corner tt

signoff: setup build
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $(CONFIG)

build: layout

# drawn read column, written to build/gds
layout: setup
	$(VENV)/bin/python -m layout.column build/gds

# committed trim table, from the trim bench at every corner (about 10 minutes)
trim-table: setup layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(VENV)/bin/python benches/trim.py --table $(CONFIG)

# shortest bench of each block at the crossings of the ranges, results in build/crossings/results.md (about an hour)
crossings: setup layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(VENV)/bin/python -m sawtail.crossings

# sizing tables of every block at every corner (a few minutes)
tables:
	cd sizing && $(PYTHON) tables.py 2
	cd sizing && for script in cell sense rowdec wdrv delay ctrl; do $(PYTHON) $$script.py || exit 1; done
