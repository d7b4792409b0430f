PYTHON ?= python3
VENV := .venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv test pytest signoff count block crossings layout layout-picture flow clean

all: logic layout

include tb/logic.mk

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

test: pytest signoff

pytest:
	$(VENV)/bin/python -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do \
	    PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $$config; \
	done

count: all
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/laupix.toml count_long --corner typical

# one block bench at one corner, for example: make block BENCH=disc_delay CORNER=slow
BENCH ?= disc_delay
CORNER ?= typical
block: all
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim bench/blocks.toml $(BENCH) --corner $(CORNER)

# off-CI crossings, recorded in doc/crossings.rst
CROSSINGS := fast_cold,fast_hot_low,slow_passives_best,fast_passives_worst
crossings: all
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim bench/crossings.toml disc_delay trimdac_lsb testcap_pass bias_pd linearity \
	    --corner $(CROSSINGS) --out build/crossings/blocks
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim bench/crossings.toml wake_10ms --corner fast --at asleep=10m \
	    --out build/crossings/wake_10ms

# the logic through the stock ORFS flow, in build/flow
flow: venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH flow/run

# drawn core, written to build/layout
PDK_ROOT ?= /opt/pdk
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

layout-picture: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/picture.py

clean:
	rm -rf build
