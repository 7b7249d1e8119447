# revolvingphase build and test
SHELL := bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/revolvingphase.toml

.PHONY: all netlists lane test unit signoff pending clean

all: netlists

# netlist every leaf cell
netlists:
	$(PYTHON) tools/netlist.py

# whole transistor lane at the typical corner
lane: netlists
	$(SIGNOFF) sim $(CONFIG) lane --corner tt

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
