VENV := build/venv
PY := $(VENV)/bin/python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all sim tables unit signoff test pending settings crossings clean

all: sim

$(PY): requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $(PY)

tables: build/gmid/done

build/gmid/done: tools/gmid.py | $(PY)
	$(PY) tools/gmid.py --out build/gmid
	touch $@

# the regulator's main job: power-up, load steps and both range changes at tt
sim: $(PY)
	$(SIGNOFF) sim signoff/ldo.toml function --corner tt
	$(PY) tools/plot_function.py build/signoff/ldo.sim.function/spec/function/tt/function.dat build/function.png

unit: $(PY)
	$(PY) -m pytest -q tests

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

signoff: tables pending
	$(SIGNOFF) run signoff/ldo.toml

test: tables unit signoff

# load-step figures and margins against the settings of both routes, outside CI
settings: $(PY)
	$(PY) tools/settings.py --out build/settings -j $(JOBS)

# each block's shortest bench at the crossings of the ranges, outside CI; writes
# its table into doc/design_notes.rst
crossings: $(PY)
	$(PY) tools/crossings.py -j $(JOBS)

clean:
	rm -rf build
