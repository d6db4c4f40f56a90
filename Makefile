# python packages live in a virtual environment, which the command benches find first
VENV := build/venv
export PATH := $(abspath $(VENV))/bin:$(PATH)
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

venv: $(VENV)/bin/python3

$(VENV)/bin/python3: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

.PHONY: venv all tables logic layout kit-rules layout-plot test cal signoff clean crossings ramp

all: venv tables logic layout

tables: build/tables/nmos_tt.csv

build/tables/nmos_tt.csv: tools/devtables.py tools/device_sweep.sp tools/cell_delay.sp model/spice.py
	$(PYTHON) tools/devtables.py build/tables

logic: build/sar_cosim.so

build/sar_cosim.so: rtl/sar.sv rtl/sar_cosim.v rtl/build_cosim.sh
	sh rtl/build_cosim.sh

layout: build/gds/core.gds

build/gds/core.gds: layout/core.py layout/placement.py
	$(PYTHON) layout/core.py --gds $@

# picture of the drawn core for the datasheet, outside CI
layout-plot: layout
	klayout -zz -r layout/render.py -rd gds=build/gds/core.gds -rd png=doc/core.png

# the project's own measure of LU.b and the wide-line spacing rules on the drawn core
kit-rules: layout
	$(PYTHON) tools/kit_rules.py build/gds/core.gds --cell core --strict

# the main job: one calibration of the whole IP at the typical corner
# the full log goes to build/cal.log, and a short summary to the terminal
cal: all
	@mkdir -p build
	@echo "calibrating at tt, log in build/cal.log"
	@signoff sim signoff/startcal.toml cal --corner tt --samples 0 --at rspread=1 --out build/cal -j 1 \
	  > build/cal.log 2>&1 || { tail -n 20 build/cal.log; exit 1; }
	@$(PYTHON) tools/cal_summary.py build/cal

signoff: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "pending items (signoff/pending):"; cat signoff/pending; exit $$status

test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory kit-rules
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build

# runs outside CI, results recorded in doc/
crossings: all
	signoff run crossings/crossings.toml

ramp: all
	for corner in tt slow_cold fast_hot; do \
	  signoff sim signoff/startcal.toml cal_ramp --corner $$corner --samples 0 --at tramp=1e-3; \
	done
