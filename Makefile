# duitap build and checks

PYTHON  ?= .venv/bin/python
SIGNOFF ?= signoff
KLAYOUT ?= klayout
JOBS    ?= 2
# Eight ngspice runs at once took 23% more CPU time each than one alone on an
# 8-core virtual machine, four 7% more; three gave the same CPU time as four
SIGNOFF_JOBS ?= 4
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include Makefile.cosim

.PHONY: all venv layout netlist layout-picture top cal pa sp rugged pytest signoff test crossings uncal ra-sweep datasheet clean

all: cosim netlist

venv: .venv/.installed

.venv/.installed: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --no-cache-dir --no-compile -q -r requirements.txt
	touch $@

# power core GDS from its script, always redrawn, and the TopMetal2 space beside its wide lines (TM2.bR)
layout:
	$(KLAYOUT) -zz -r layout/pa_core.py
	$(KLAYOUT) -zz -r layout/tm2_space.py

# extracted core for the benches: Magic's netlist with its fingers folded into one device per drawn PCell, and
# Magic's own devices, one a finger, for the stability row that judges that netlist
netlist: layout
	$(SIGNOFF) extract signoff/pa_core.toml -D folded= --to build/layout/magic
	python3 layout/pa_core_netlist.py build/layout/magic/pa_core.spice build/layout/pa_core.spice \
		build/layout/pa_core_fingers.spice

# picture of the core for the documents
layout-picture: layout
	$(KLAYOUT) -zz -r layout/pa_core_png.py

# whole circuit at tt: calibration by the logic, then RF
top: cosim venv netlist
	$(SIGNOFF) sim signoff/duitap.toml top --corner tt

# one bench at tt while designing
cal pa sp rugged: cosim venv netlist
	$(SIGNOFF) sim signoff/duitap.toml $@ --corner tt --samples 0

# calibration logic: self-checking bench and reset test in Icarus
logic: venv
	$(SIGNOFF) sim signoff/duitap.toml logic

pytest: venv
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m pytest -v tests

signoff: cosim venv netlist
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config || exit 1; \
	done

# shortest benches at the crossings of the ranges, outside CI; writes doc/crossings.md
crossings: cosim venv netlist
	$(PYTHON) tools/crossings.py -j $(JOBS)

# model records and calibration spread, outside CI; each writes its section of doc/model.md
.PHONY: model-records cal-spread
model-records: cosim venv netlist
	$(SIGNOFF) sim signoff/duitap.toml pa -j $(JOBS)
	$(PYTHON) tools/model_records.py

cal-spread: cosim venv netlist
	$(SIGNOFF) sim signoff/duitap.toml cal -j $(JOBS) && $(SIGNOFF) sim signoff/duitap.toml trip -j $(JOBS)
	$(PYTHON) tools/cal_spread.py

# calibration logic through the kit's OpenROAD flow, in build/flow
.PHONY: flow
flow:
	python3 flow/flow.py build/flow

# datasheet runs outside CI: the cells' current with the code held, and PAE against the tap resistance
uncal: cosim venv netlist
	$(PYTHON) tools/datasheet.py uncal -j $(JOBS)

ra-sweep: venv netlist
	$(PYTHON) tools/ra_sweep.py -j $(JOBS)

# every power mode over every corner: the calibration with its samples, the rows' benches and the power sweep
.PHONY: modes
modes: cosim venv netlist
	$(PYTHON) tools/datasheet.py modes -j $(JOBS)

# the rugged bench 3 dB past the P1dB input at the four corners, outside CI; writes doc/datasheet_rugged.csv
.PHONY: rugged-overdrive
rugged-overdrive: venv netlist
	$(PYTHON) tools/rugged_overdrive.py -j $(JOBS)

# figures and tables of doc/datasheet.md from the sign-off run in SIGNOFF_RUN
SIGNOFF_RUN ?= build/signoff
datasheet: venv
	$(PYTHON) tools/datasheet.py sheet $(SIGNOFF_RUN) --write
	$(PYTHON) tools/radio_curves.py $(SIGNOFF_RUN)/duitap/spec/pa doc/datasheet_radio.png

# everything that CI runs
test: pytest signoff

clean:
	rm -rf build spec
