# ----------------------------------------------------------------------------
# Makefile    Set-up, main run and tests
# ----------------------------------------------------------------------------

PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV   := .venv
BIN    := $(CURDIR)/$(VENV)/bin

.PHONY: install run test

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet -e '.[test]'
	touch $@

run: install
	PATH=$(BIN):$$PATH cutoff-leakage-audit run

test: install
	PATH=$(BIN):$$PATH bash tools/check
