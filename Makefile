PYTHON ?= python3
VENV := .venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv test pytest signoff count block layout layout-picture clean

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

# drawn core, written to build/layout
PDK_ROOT ?= /opt/pdk
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

layout-picture: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/picture.py

clean:
	rm -rf build
