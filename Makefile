# Ragvane build, benches and tests

PYTHON_BASE ?= /opt/eda/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk

.PHONY: all setup rtl loop loop-full test pytest rtl-test signoff dco tdc phase noise clean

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

# Closed loop at the typical corner
loop: setup
	signoff sim signoff/ragvane.toml loop --corner typical

# Whole transistor loop in one run
loop-full: setup
	signoff sim signoff/ragvane.toml loop_full --corner typical

dco tdc: setup
	signoff sim signoff/ragvane.toml $@ --corner typical

# Nominal devices only; the mismatch samples of static_phase need --samples 10
phase: setup
	signoff sim signoff/ragvane.toml phase --corner typical --samples 0

# DCO phase noise by source and the jitter budget at slow, writes doc/plots/noise_slow.png
noise: setup
	signoff sim signoff/ragvane.toml noise --corner slow

pytest: setup
	$(PYTHON) -m pytest -q tests

rtl-test: setup
	tests/rtl/run.sh

signoff: setup
	signoff run signoff/ragvane.toml; status=$$?; \
	echo "CPU minutes of each bench run:"; $(PYTHON) ragvane/cputable.py build/signoff/ragvane/spec || status=1; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

test: pytest rtl-test signoff

clean:
	rm -rf build
