PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/khoquietrail.toml
JOBS ?= 3

.PHONY: all setup build test tests signoff switching plots clean

# main job: the whole regulator under the clocked domain at typical
all: switching

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

build: setup build/gmid/stamp ip/bypass.spice

build/gmid/stamp: design/gmid_sweep.py design/gmid.py
	$(PYTHON) design/gmid_sweep.py --out build/gmid --jobs $(JOBS)
	touch $@

ip/bypass.spice: design/bypass.py
	$(PYTHON) design/bypass.py --out $@

switching: build
	$(SIGNOFF) sim $(CONFIG) switching --corner tt

tests: build
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG)

# what .ci/run calls
test: tests
	@status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# after a whole signoff run
plots:
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
