# revolvingphase build and test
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

signoff: netlists
	$(SIGNOFF) run $(CONFIG); status=$$?; $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# everything CI runs
test: netlists unit signoff

clean:
	rm -rf build
