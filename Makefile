# ============================================================================
# Makefile            Horvel simulation, tests and sign-off
# ============================================================================

VENV    := .venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/horvel.toml
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all sim test pytest signoff slow clean

all: test

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# whole macro at typical
sim: $(VENV)/ready
	signoff sim $(CONFIG) chain --corner tt

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q -m "not slow" tests

signoff: $(VENV)/ready
	signoff run $(CONFIG)

test: pytest signoff

# long checks, results recorded in doc/runs.rst
slow: $(VENV)/ready
	$(PYTHON) -m pytest -q -m slow tests

clean:
	rm -rf build
