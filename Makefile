# --------------------------------------------------------------------------
# Makefile   Build, simulate and sign off doogain
# --------------------------------------------------------------------------

PYTHON ?= python3
CONFIG := signoff/doogain.toml

.PHONY: all gmid signoff pending test clean

all: gmid signoff

# gm/ID tables
gmid:
	$(PYTHON) tools/gmid.py

# whole sign-off run, then the open items
signoff:
	signoff run $(CONFIG)
	@$(MAKE) --no-print-directory pending

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

test:
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
