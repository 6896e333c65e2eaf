# Dacrel: `make` runs the study, `make test` the tests, the fixed build and signoff.
PYTHON ?= python3
SIGNOFF ?= signoff
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

.PHONY: all study install test pytest build extract benches signoff layouts tune clean

all: study

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

study: install
	$(PYTHON) -m dacrel study

test: install pytest build signoff

pytest:
	$(PYTHON) -m pytest -q

# fixed build: extraction, then the benches, which fill the reference cache before signoff copies it
build: extract benches

# signoff's [[rebuilt]] holds these against the committed layouts and record
extract:
	$(PYTHON) -m dacrel.geometry draw --out build/geometry/layouts
	$(PYTHON) -m dacrel.geometry extract --out build/geometry/rc_record.csv

benches:
	mkdir -p build/bench
	$(PYTHON) -m dacrel.cells thresholds --cell inv_4 | tee build/bench/thresholds.txt
	$(PYTHON) -m dacrel.bench geometry | tee build/bench/geometry.txt
	$(PYTHON) -m dacrel.bench line --rows build/bench/line_edges.csv | tee build/bench/line.txt
	$(PYTHON) -m dacrel.bench proximity --rows build/bench/proximity_edges.csv | tee build/bench/proximity.txt

signoff:
	$(SIGNOFF) run signoff/dacrel.toml

layouts:
	$(PYTHON) -m dacrel.geometry draw

tune: install
	$(PYTHON) -m dacrel tune

clean:
	rm -rf build
