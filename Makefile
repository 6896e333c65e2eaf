# Dacrel: `make` runs the study, the five-line check, the driver study and the outputs, `make test` the tests, the
# fixed build and signoff.
PYTHON ?= python3
SIGNOFF ?= signoff
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

.PHONY: all study five_line drivers outputs install test pytest build extract sample benches drivers_smoke \
	outputs_build signoff layouts tune lib states clean

all: study five_line drivers outputs

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

study: install
	$(PYTHON) -m dacrel study

# the whole five-line table, written into doc/geometry.md
five_line: install
	$(PYTHON) -m dacrel five-line

# the six cells on the study draw's first six nets, written into doc/results.md
drivers: install
	$(PYTHON) -m dacrel drivers

# NET.sub, the SPEFs and the Verilog of every listed net, OpenSTA's paths on them, and the whole path list's
# SDF and timed paths, written into doc/outputs.md
outputs: install
	$(PYTHON) -m dacrel.outputs --doc
	$(PYTHON) -m dacrel.bench paths --doc

test: install pytest build signoff

pytest:
	$(PYTHON) -m pytest -q

# fixed build: extraction, the characterisation sample, then the benches, which fill the reference cache
# before signoff copies it
build: extract sample benches drivers_smoke outputs_build

# signoff's [[rebuilt]] holds these against the committed layouts and record
extract:
	$(PYTHON) -m dacrel.geometry draw --out build/geometry/layouts
	$(PYTHON) -m dacrel.geometry extract --out build/geometry/rc_record.csv

# one pass on the committed axes; signoff's [[rebuilt]] holds the sample against lib/sample/
sample:
	$(PYTHON) -m dacrel.cells lib --corner tt --sample --axes lib/arcs_tt.csv --out build/lib
	$(PYTHON) -m dacrel.cells thresholds --all --corner tt --csv build/lib/thresholds_tt.csv

benches:
	mkdir -p build/bench
	$(PYTHON) -m dacrel.bench geometry | tee build/bench/geometry.txt
	$(PYTHON) -m dacrel.bench line --rows build/bench/line_edges.csv | tee build/bench/line.txt
	$(PYTHON) -m dacrel.bench proximity --rows build/bench/proximity_edges.csv | tee build/bench/proximity.txt
	$(PYTHON) -m dacrel.bench playback --rows build/bench/playback_points.csv | tee build/bench/playback.txt
	$(PYTHON) -m dacrel.bench paths --first 3 --rows build/bench/paths_rows.csv | tee build/bench/paths.txt

# two cells on two nets of the driver study, which must run to its end; the report stays under build/
drivers_smoke:
	mkdir -p build/drivers_smoke
	$(PYTHON) -m dacrel drivers --cells inv_4 nand3_2 --count 2 --out build/drivers_smoke | tee build/drivers_smoke/figures.txt

# the outputs of every listed net, read by OpenSTA with no warning; the report stays under build/outputs
outputs_build:
	$(PYTHON) -m dacrel.outputs

signoff:
	$(SIGNOFF) run signoff/dacrel.toml

layouts:
	$(PYTHON) -m dacrel.geometry draw

# the whole library at tt, committed in lib/, then the side state that each grid point of its line pins holds
lib: install
	$(PYTHON) -m dacrel.cells lib --corner tt
	$(PYTHON) -m dacrel.cells states --corner tt

states: install
	$(PYTHON) -m dacrel.cells states --corner tt

tune: install
	$(PYTHON) -m dacrel tune

clean:
	rm -rf build
