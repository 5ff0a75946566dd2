SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/cplf.toml

.PHONY: all trim lock test check range7 trimcodes netcharge-samples acquisition clean

all: trim lock

trim:
	$(SIGNOFF) sim $(CONFIG) trim --corner typ

lock:
	$(SIGNOFF) sim $(CONFIG) lock --corner typ

test:
	$(PYTHON) -m pytest -q tests

check: test
	$(SIGNOFF) run $(CONFIG)

range7:
	$(PYTHON) -m pump.records range7

trimcodes:
	$(PYTHON) -m pump.records trimcodes

netcharge-samples:
	$(PYTHON) -m pump.records netcharge

acquisition:
	$(PYTHON) -m pump.records acquisition

clean:
	rm -rf build spec
