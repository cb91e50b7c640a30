PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
FIEMO := $(VENV)/bin/fiemo

.PHONY: setup build views test check benchmark study latch-model clean

setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml scripts/setup.sh
	scripts/setup.sh
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test,design]'
	touch $@

build: setup
	$(FIEMO) build primitives
	$(FIEMO) build tsense

# No cell has a LEF or symbol yet; the converter's views are copied here once it is assembled.
views: build

test: build
	$(VENV)/bin/pytest -q

# Both designs are checked whatever the first one gives, and the target fails when either fails.
check: build
	status=0; $(FIEMO) check primitives || status=1; $(FIEMO) check tsense || status=1; exit $$status

benchmark: setup
	$(VENV)/bin/python benchmarks/primitives.py

study: build
	$(VENV)/bin/python study/kit_rings.py build/study/kit_rings study/kit_rings.txt
	$(VENV)/bin/python study/vtoi_overdrive.py build/study/vtoi_overdrive study/vtoi_overdrive.txt
	$(VENV)/bin/python study/cmp_crossings.py build/study/cmp_crossings study/cmp_crossings.txt
	$(VENV)/bin/python study/ref_crossings.py build/study/ref_crossings study/ref_crossings.txt
	$(VENV)/bin/python study/floorplan.py build/study/floorplan doc/tsense_floorplan.png

# The latch's XSPICE model and the figures it is made from are committed. This remakes both from the latch bench on
# the extracted cells at tt and 27 °C.
latch-model: build
	rm -rf build/latch_model
	signoff sim signoff/tsense.toml latch --corner tt --at temp=27 --out build/latch_model
	$(VENV)/bin/python -m designs.tsense.latch_model figures build/latch_model/spec/latch/tt_temp_27.0/run.log \
		designs/tsense/tsense_latch_figures.txt
	$(VENV)/bin/python -m designs.tsense.latch_model model designs/tsense/tsense_latch_figures.txt \
		designs/tsense/tsense_latch_model.spice

clean:
	rm -rf build
