VENV := build/venv
PY := $(VENV)/bin/python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all sim tables layout layout-plot check-layout model unit signoff test pending settings crossings records datasheet clean

all: sim

$(PY): requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $(PY)

tables: build/gmid/done

build/gmid/done: tools/gmid.py | $(PY)
	$(PY) tools/gmid.py --out build/gmid
	touch $@

# the drawn core, from its script and the schematic it reads
layout: build/gds/ldo_core.gds

build/gds/ldo_core.gds: layout/ldo_core.py cells/ldo_core.spice cells/ldo_ea.spice cells/ldo_buf.spice cells/ldo_sched.spice \
		cells/ldo_slew.spice cells/ldo_slope.spice | $(PY)
	$(PY) layout/ldo_core.py --out $@

# the behavioural model, which sign-off loads through [spice] osdi
model: build/model/ldo.osdi

build/model/ldo.osdi: model/ldo.va
	mkdir -p $(@D)
	cd model && openvaf ldo.va -o $(CURDIR)/$@

# the matched devices of the drawn core share their centroids
MATCHED := 'xea.xinref=xea.xinfb' 'xea.xtrkfb=xea.xtrkout' 'xea.xsinkfb?=xea.xsinkout?' \
	'xea.xmirfb?=xea.xmirout?' 'xea.xtpfb=xea.xtpout'
check-layout: layout
	$(PY) tools/centroid.py build/gds/ldo_core.parts.csv $(addprefix --pair ,$(MATCHED))

# the small picture of the drawn core in doc/
layout-plot: layout
	$(PY) tools/plot_layout.py build/gds/ldo_core.gds doc/layout.png

# the regulator's main job: power-up, load steps and both range changes at tt
sim: layout model
	$(SIGNOFF) sim signoff/ldo.toml function --corner tt
	$(PY) tools/plot_function.py build/signoff/ldo.sim.function/spec/function/tt/function.dat build/function.png

unit: $(PY)
	$(PY) -m pytest -q tests

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

signoff: tables layout model pending
	$(SIGNOFF) run signoff/ldo_core.toml
	$(SIGNOFF) run signoff/ldo.toml

test: tables check-layout unit signoff

# load-step figures and margins against settings of the assist and the schedule, outside CI
settings: layout
	$(PY) tools/settings.py --out build/settings -j $(JOBS)

# each block's shortest bench at the crossings of the ranges, outside CI; writes
# its table into doc/design_notes.rst
crossings: layout
	$(PY) tools/crossings.py -j $(JOBS)

# the model's load-step and supply-rejection records at each corner, outside CI;
# each card is fitted and checked against the transistors by the model bench
# first, which takes about 6 minutes a corner (make -j3 runs the corners at once)
RECORD_CORNERS := tt ss_cold ff_hot
record_fit = build/signoff/ldo.sim.model.$(1)/spec/model/$(1)/fit

records: $(addprefix records-fit-,$(RECORD_CORNERS)) | $(PY)
	$(PY) tools/model_records.py --osdi build/model/ldo.osdi \
		$(foreach corner,$(RECORD_CORNERS),--fit $(call record_fit,$(corner))) \
		--out build/records --table build/records/table.rst

records-fit-%: model layout | $(PY)
	$(SIGNOFF) sim signoff/ldo.toml model --corner $* --out build/signoff/ldo.sim.model.$*

# the datasheet's table and curves, from the sign-off run left in build/signoff/ldo
DATASHEET_RUN ?= the sign-off run left in build/signoff/ldo
datasheet: | $(PY)
	$(PY) tools/datasheet.py build/signoff/ldo --name "$(DATASHEET_RUN)" --out doc/datasheet_table.rst
	$(PY) tools/plot_datasheet.py build/signoff/ldo doc/datasheet

clean:
	rm -rf build
