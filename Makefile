# revolvingphase build and test
SHELL := bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/revolvingphase.toml

.PHONY: all netlists lane model-cases ring-seeds test unit signoff pending clean

all: netlists

# netlist every leaf cell
netlists:
	$(PYTHON) tools/netlist.py

# whole transistor lane at the typical corner
lane: netlists
	$(SIGNOFF) sim $(CONFIG) lane --corner tt

# model parameter sets of the four corners for the logic bench, from the model bench's block runs
model-cases: netlists
	$(PYTHON) tools/model_cases.py

# ring over 16 fixed mismatch seeds at the typical corner, outside CI
ring-seeds: netlists
	$(PYTHON) benches/ring_seeds.py

unit:
	$(PYTHON) -m pytest -v tests

# repeat signoff's verdict and its failures that are not pending below the pending list
signoff: netlists
	mkdir -p build
	set -o pipefail; $(SIGNOFF) run $(CONFIG) | tee build/signoff.log; status=$$?; \
	$(MAKE) --no-print-directory pending; \
	echo "== signoff items not passed and not pending, and the verdict"; \
	grep -E "^(FAIL|OPEN|ERROR) |^ +(fail|error) |^ +and [0-9]+ more|^SIGNOFF" build/signoff.log | grep -v "\[open:"; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# everything CI runs
test: netlists unit signoff

clean:
	rm -rf build
