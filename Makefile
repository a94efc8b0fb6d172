# Ragvane build, benches and tests

PYTHON_BASE ?= /opt/eda/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk

.PHONY: all setup rtl loop loop-full test pytest rtl-test signoff dco tdc clean

all: setup

setup: $(VENV)/ready rtl

$(VENV)/ready: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

rtl: build/rtl/ragvane_cosim.vvp

build/rtl/ragvane_cosim.vvp: $(wildcard rtl/*.sv)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s ragvane_cosim $(sort $(wildcard rtl/*.sv))

# Closed loop at the typical corner. signoff sim fails on every row that is short, open or not, so the
# verdict passes rows that signoff/pending holds open, as signoff run does.
loop: setup
	{ signoff sim signoff/ragvane.toml loop --corner typical; echo $$? > build/loop.status; } | tee build/loop.log
	$(PYTHON) benches/loop.py verdict $$(cat build/loop.status) build/loop.log signoff/pending

# Whole transistor loop in one run
loop-full: setup
	signoff sim signoff/ragvane.toml loop_full --corner typical

dco tdc: setup
	signoff sim signoff/ragvane.toml $@ --corner typical

pytest: setup
	$(PYTHON) -m pytest -q tests

rtl-test: setup
	tests/rtl/run.sh

signoff: setup
	signoff run signoff/ragvane.toml; status=$$?; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

test: pytest rtl-test signoff

clean:
	rm -rf build
