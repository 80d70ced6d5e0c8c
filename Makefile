SYSTEM_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/quietrail.toml
BENCHES := dc noise psrr loop startup loadstep ota model budget bgrloop bgrstart bgrpsrr bgrmin trim rxnoise rxpsrr \
           pgood la laloop rxstart rxstep rxmodes ls rxcosim ctrl flow
B ?= dc
C ?= tt

.PHONY: all venv tables sizes layout model rules plot-layout characterise check test signoff sim clean

all: tables sizes layout model

# pinned packages in a project venv, so only the system's Python is needed
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

tables: venv
	$(PYTHON) design/gmid.py

sizes: tables
	$(PYTHON) design/size.py

layout: build/layout/qr_core.gds

build/layout/qr_core.gds: layout/core.py layout/pcell.py | venv
	$(PYTHON) layout/core.py $@

# the verilog-a model for system decks; the model bench compiles its own copy
model: build/model/quietrail.osdi

build/model/quietrail.osdi: model/quietrail.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# lu.b and wide-metal spacing, measured on the drawn core
rules: layout
	$(PYTHON) layout/rules.py build/layout/qr_core.gds

# the png is committed and not rebuilt by ci
plot-layout: layout
	$(PYTHON) layout/plot.py build/layout/qr_core.gds doc/qr_core_layout.png

# every bench once at the typical corner without mismatch, side by side, then the table of rows
characterise:
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j $(shell nproc) --out build/characterise

check: test rules signoff

test: venv
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

sim:
	signoff sim $(CONFIG) $(B) --corner $(C)

# each block's shortest bench and the psrr, noise and loadstep benches at the corner crossings,
# recorded in doc/crossings.rst; PARALLEL runs at once with one ngspice each, SCHEMATIC=1
# keeps qr_core on its schematic
PARALLEL ?= 2
CROSSINGS_OUT ?= build/crossings
.PHONY: crossings
crossings: venv layout
	$(PYTHON) design/crossings.py --parallel $(PARALLEL) --out $(CROSSINGS_OUT) $(if $(SCHEMATIC),--schematic)

# the datasheet's curves in doc/, outside ci; each bench writes its own curve file and
# runs on at most JOBS ngspice processes; RUN names a signoff run's folder whose runs
# the LA step and wake-up curves read, FIGURES picks some curves
JOBS ?= 2
PLOTS_OUT ?= build/plots
.PHONY: plots
plots: venv layout
	$(PYTHON) doc/plots.py --jobs $(JOBS) --out $(PLOTS_OUT) $(if $(RUN),--run $(RUN)) $(FIGURES)

# the 100 us pseudo-random load on the model at every corner and on the transistors at tt,
# recorded in doc/records.rst, outside ci
.PHONY: records
records: venv layout model
	$(PYTHON) model/records.py

clean:
	rm -rf build
