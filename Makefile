# Clezta

CONFIG := signoff/clezta.toml
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR := /tmp

.PHONY: all channel build venv test pytest signoff clean

# run the whole channel at typical and print its peaks and counts
all: channel

channel: build
	signoff sim $(CONFIG) function --corner tt

build: venv build/seq.spice

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

build/seq.spice: rtl/seq.sv scripts/seq_netlist.py | venv
	$(PYTHON) scripts/seq_netlist.py

# unit tests, then the whole sign-off and the list of what is still open
test: build
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build spec
