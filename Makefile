SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/cplf.toml
KLAYOUT ?= KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
FLOW_GDS := build/flow/results/ihp-sg13g2/cp_ctrl/base/6_final.gds

.PHONY: all trim lock logic test layout extract latchup plot check plots rangespan currents rangecodes trimcodes netcharge-samples acquisition crossings pfd powerup-window ota-crossings flow flow-plot clean

all: trim lock

# the whole-path benches simulate the extracted blocks, so both build them first
trim: extract
	$(SIGNOFF) sim $(CONFIG) trim --corner typ

lock: extract
	$(SIGNOFF) sim $(CONFIG) lock --corner typ

logic:
	SIGNOFF_DIR= $(PYTHON) -m pump.logicbench

test:
	$(PYTHON) -m pytest -q tests

# drawn blocks, each with its script layout/BLOCK.py and its configuration signoff/BLOCK.toml
BLOCKS := $(patsubst layout/%.py,%,$(wildcard layout/cp_*.py))

layout:
	for block in $(BLOCKS); do $(KLAYOUT) -r layout/$$block.py || exit 1; done

extract: layout
	for block in $(BLOCKS); do \
	  $(SIGNOFF) extract signoff/$$block.toml $$block && \
	  $(PYTHON) layout/merge_units.py build/extracted/$$block.spice build/extracted/$${block}_units.spice || exit 1; \
	done

build/gds/%.gds: layout/%.py layout/draw.py
	$(KLAYOUT) -r $<

build/extracted/%_units.spice: build/gds/%.gds spice/%.spice signoff/%.toml layout/merge_units.py
	$(SIGNOFF) extract signoff/$*.toml $*
	$(PYTHON) layout/merge_units.py build/extracted/$*.spice $@

plot: layout
	for block in $(BLOCKS); do $(KLAYOUT) -rd cell=$$block -r layout/plot.py || exit 1; done

flow:
	$(PYTHON) -m flow.run

$(FLOW_GDS):
	$(PYTHON) -m flow.run

flow-plot: $(FLOW_GDS)
	$(KLAYOUT) -r flow/plot.py

# the drawn blocks' own configurations are short, so they run before the whole macro, and a failure
# in one still lets the others run
CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml)) $(CONFIG)

# the latch-up reach of each part of the drawn blocks' N+ active (layout/latchup.py), which the kit's deck
# judges by whole shape
LATCHUP := $(PYTHON) layout/latchup.py $(BLOCKS:%=build/gds/%.gds)

latchup: layout
	$(LATCHUP)

check: test extract
	status=0; $(LATCHUP) || status=1; \
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

rangecodes:
	$(PYTHON) -m pump.records rangecodes

rangespan:
	$(PYTHON) -m pump.records rangespan

currents:
	$(PYTHON) -m pump.records currents

trimcodes:
	$(PYTHON) -m pump.records trimcodes

netcharge-samples:
	$(PYTHON) -m pump.records netcharge

acquisition:
	$(PYTHON) -m pump.records acquisition

crossings:
	$(PYTHON) -m pump.records crossings

pfd:
	$(PYTHON) -m pump.records pfd

powerup-window:
	$(PYTHON) -m pump.records powerup

ota-crossings:
	$(PYTHON) -m pump.records otacrossings

RUN ?= build/signoff/cplf
LABEL ?=

plots:
	$(PYTHON) doc/plots.py $(RUN) --label "$(LABEL)"

clean:
	rm -rf build spec
