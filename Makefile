PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
FIEMO := $(VENV)/bin/fiemo

.PHONY: setup build views test check benchmark study clean

setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml scripts/setup.sh
	scripts/setup.sh
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

build: setup
	$(FIEMO) build primitives

# The primitives have no LEF or symbol; the converter's views are copied here once it is assembled.
views: build

test: build
	$(VENV)/bin/pytest -q

check: build
	$(FIEMO) check primitives

benchmark: setup
	$(VENV)/bin/python benchmarks/primitives.py

study: setup
	$(VENV)/bin/python study/kit_rings.py build/study/kit_rings study/kit_rings.txt

clean:
	rm -rf build
