PYTHON ?= python3
VENV := .venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv test pytest signoff count block crossings wake-long trim-temperature wake-column model-linearity model-spectrum model-trim layout layout-picture flow datasheet clean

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
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim bench/crossings.toml noise --corner $(CROSSINGS) --out build/crossings/noise
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim bench/crossings.toml loop --corner slow_cold_high --out build/crossings/loop

# off-CI wake after 10 and 100 ms of power-down at slow_cold
# the 10 ms run takes about 17 minutes on one thread, the 100 ms run several hours
wake-long: all
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim bench/crossings.toml wake_10ms --corner slow_cold --at asleep=10m \
	    --out build/crossings/wake_10ms_slow_cold
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim bench/crossings.toml wake_100ms --corner slow_cold --at asleep=100m \
	    --out build/crossings/wake_100ms_slow_cold

# trim codes of 30 samples found at typical and 27 C, then the trimmed dispersion at 0 and 85 C with the
# same codes and draws, off CI (figures in doc/trim-temperature.rst); about 90 minutes on two cores
TRIM_TEMPERATURE := build/trim-temperature
trim-temperature: all
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/laupix.toml trim --corner typical -j 2 \
	    --out $(TRIM_TEMPERATURE)/search
	$(VENV)/bin/python -m laupix.trim --collect $(TRIM_TEMPERATURE)/search/spec/trim > $(TRIM_TEMPERATURE)/codes.new
	mv $(TRIM_TEMPERATURE)/codes.new $(TRIM_TEMPERATURE)/codes.txt
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim bench/crossings.toml trim_fixed --corner typical_cold,typical_hot -j 2 \
	    --out $(TRIM_TEMPERATURE)/fixed
	$(VENV)/bin/python -m laupix.trim --report $(TRIM_TEMPERATURE)/fixed/spec/trim_fixed

# wake of a pixel with the rest of its column on the vfbk line, at one corner and source impedance,
# for example: make wake-column CORNER=slow_cold RSOURCE=1k (figures in doc/column.rst)
RSOURCE ?= 10k
wake-column: all
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim bench/crossings.toml wake_column --corner $(CORNER) \
	    --at column_rsource=$(RSOURCE) --out build/wake-column/$(CORNER)-$(RSOURCE)

# the logic through the stock ORFS flow, in build/flow
flow: venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH flow/run

# model records at one corner, for example: make model-trim CORNER=slow (figures in doc/model.rst)
# each takes its parameters from one run of the model bench at that corner
MODEL_PARAMETERS = build/model/$(CORNER)/spec/model/$(CORNER)/parameters.json
$(MODEL_PARAMETERS):
	$(MAKE) layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/laupix.toml model --corner $(CORNER) --out build/model/$(CORNER)

model-linearity model-spectrum model-trim: model-%: $(MODEL_PARAMETERS)
	$(VENV)/bin/python -m laupix.records $* $(MODEL_PARAMETERS)

# drawn core, written to build/layout
PDK_ROOT ?= /opt/pdk
# the kit's PCell library writes its preprocessed modules to fixed names in the temporary folder and
# deletes them, so two layout runs at once (the planted faults) each get a folder of their own
KLAYOUT_RUN = tmp=$$(mktemp -d) && TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r
layout:
	$(KLAYOUT_RUN) layout/core.py; status=$$?; rm -rf $$tmp; exit $$status

layout-picture: layout
	$(KLAYOUT_RUN) layout/picture.py; status=$$?; rm -rf $$tmp; exit $$status

# datasheet tables and plots from the sign-off runs in build/signoff, for example:
# make datasheet RUN="the sign-off run of revision 1234567 on a clean clone"
datasheet:
	$(VENV)/bin/python -m laupix.datasheet --run "$(RUN)"
	$(VENV)/bin/python -m laupix.plots --run "$(RUN)"

clean:
	rm -rf build
