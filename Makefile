# Clezta

CONFIG := signoff/clezta.toml
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR := /tmp

.PHONY: all channel build venv test pytest signoff crossings dispersion clean records

# run the whole channel at typical and print its peaks and counts
all: channel

channel: build
	signoff sim $(CONFIG) function --corner tt --samples 0 --out build/channel
	@grep -v ' = ' build/channel/spec/function/tt/post.log

build: venv build/seq.spice build/seq_cosim.so

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

build/seq.spice: rtl/seq.sv scripts/seq_netlist.py | venv
	$(PYTHON) scripts/seq_netlist.py

# the sequencer's RTL as a Verilator model for the whole-channel decks' d_cosim (spice/seq_cosim.spice),
# built by ngspice's vlnggen script; Icarus (ivlng) can run only one simulation in an ngspice process,
# and the recovery deck runs two transients
build/seq_cosim.so: benches/seq_cosim.v rtl/seq.sv
	rm -rf build/seq_cosim_obj_dir $@
	mkdir -p build
	cd build && ngspice -- vlnggen --timing --timescale 1ps/1ps --top-module seq_cosim \
		../benches/seq_cosim.v ../rtl/seq.sv > seq_cosim.log 2>&1
	test -f $@ || { cat build/seq_cosim.log; exit 1; }

# unit tests, then the whole sign-off and the list of what is still open
test: build
	$(PYTHON) -m pytest -q tests
	signoff run signoff/core.toml
	signoff run $(CONFIG)
	@echo "== signoff/pending"
	@cat signoff/pending

# each block's shortest bench and the whole-channel benches once at the crossing corners, outside CI
# (doc/crossings.md); CORNERS="..." and BENCHES="..." narrow a run
crossings: build
	CORNERS="$(CORNERS)" BENCHES="$(BENCHES)" bash crossings/run.sh

# records too long for CI, from the model bench's block runs at each corner (doc/records/)
RECORDS := build/records

records: build
	for corner in tt ss_cold ff_hot; do \
	    signoff sim $(CONFIG) model --corner $$corner --samples 0 --out $(RECORDS)/model_$$corner || exit 1; \
	done
	$(PYTHON) -m model.records $(RECORDS) doc/records

# threshold dispersion outside CI: 30 fixed-seed mismatch samples at tt, two runs at a time, then
# doc/records/threshold_dispersion.csv and the datasheet's table (records/dispersion.toml)
DISPERSION := build/records/dispersion

dispersion: build
	mkdir -p build/records
	signoff validate records/dispersion.toml
	/usr/bin/time -f "%e %U %S" -o build/records/dispersion_time.txt \
		signoff sim records/dispersion.toml dispersion --corner tt --schematic --samples 30 -j 2 --out $(DISPERSION)
	$(PYTHON) -m clezta.dispersion record $(DISPERSION) --samples 30 --time build/records/dispersion_time.txt

clean:
	rm -rf build spec

# drawn core: csa and bias from layout/core.py, before the sign-off (the GDS is built, never committed)
LAYOUT := build/layout/csa.gds build/layout/bias.gds
.PHONY: layout layout-plots

build: $(LAYOUT)

layout: $(LAYOUT)

$(LAYOUT) &: layout/core.py | venv
	$(PYTHON) layout/core.py build/layout

# the committed pictures of the drawn cells
layout-plots: $(LAYOUT)
	$(PYTHON) layout/plot.py build/layout doc csa bias

# one transistor-level count-rate run outside CI, and the model's count of the same photon train
# (doc/rate.md); a few core-minutes. records/rate.toml is kept out of signoff/, which CI runs.
.PHONY: rate-transistors rate-events rate-run rate-model

rate-transistors: rate-run rate-model
	$(PYTHON) scripts/rate_compare.py

rate-events: venv
	$(PYTHON) scripts/rate_events.py

rate-run: build rate-events
	mkdir -p build/records
	signoff validate records/rate.toml
	/usr/bin/time -f "%e %U %S" -o build/records/rate_time.txt \
		signoff sim records/rate.toml rate --corner tt --samples 0 --out build/records/rate

rate-model: build
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/records/model_tt
