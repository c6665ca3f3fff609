# =============================================================================
# Makefile  set-up, build and sign-off of kakapo-sizer
# =============================================================================

BASE_PYTHON ?= python3
VENV        := .venv
PYTHON      := $(VENV)/bin/python
CONFIG      := signoff/comparator.toml
CELL        := comparator
PDK_ROOT    ?= /opt/pdk

# benches call python3, which must be the one with the package
SIGNOFF     := PATH="$(abspath $(VENV))/bin:$$PATH" signoff

LUT_DEVICES := nfet_01v8,pfet_01v8,nfet_01v8_lvt,pfet_01v8_lvt
LUT_CORNERS := tt,ss,ff

# ---------------------------------------------------------------- sources
# Each step depends on the modules that it imports and the templates that it
# renders. cli.py only dispatches, so it is left out of every step.

PACKAGE     := src/kakapo_sizer
TEMPLATES   := $(PACKAGE)/templates
RUNNER      := $(addprefix $(PACKAGE)/,errors.py files.py kit.py spice.py units.py)

LUT_SOURCES        := $(RUNNER) $(wildcard $(PACKAGE)/lut/*.py)
COMPARATOR_SOURCES := $(LUT_SOURCES) $(addprefix $(PACKAGE)/,comparator.py comparator_sizer.py) \
                      $(wildcard $(PACKAGE)/layout/*.py) $(TEMPLATES)/comparator.spice.j2
COMMON_SOURCES     := $(COMPARATOR_SOURCES) $(addprefix $(PACKAGE)/column/,common_mode.py packets.py)
SINK_SOURCES       := $(LUT_SOURCES) $(addprefix $(PACKAGE)/column/,sinks.py packets.py) \
                      $(TEMPLATES)/column_sinks.spice.j2

# the column step holds every part of the column but the common-mode check,
# the reference cell and the current step, and renders every other template
COLUMN_SOURCES     := $(LUT_SOURCES) $(PACKAGE)/comparator.py \
                      $(filter-out $(addprefix $(PACKAGE)/column/,common_mode.py reference.py current.py), \
                                   $(wildcard $(PACKAGE)/column/*.py)) \
                      $(filter-out $(TEMPLATES)/reference_cell.spice.j2, $(wildcard $(TEMPLATES)/*.spice.j2))
LOGIC_SOURCES      := $(LUT_SOURCES) $(addprefix $(PACKAGE)/column/,logic.py design.py packets.py sinks.py) \
                      $(TEMPLATES)/column_logic.spice.j2
REFERENCE_SOURCES  := $(LUT_SOURCES) $(addprefix $(PACKAGE)/column/,reference.py design.py packets.py switches.py spec.py) \
                      $(TEMPLATES)/reference_cell.spice.j2 $(TEMPLATES)/column_paths.spice.j2
CURRENT_SOURCES    := $(addprefix $(PACKAGE)/column/,current.py predict.py report.py)

# ---------------------------------------------------------------- records

SIZES       := build/comparator/sizes.toml
CM_SIZES    := build/comparator_cm/sizes.toml
MAIN_SIZES  := build/comparator_main/sizes.toml
COLUMN      := build/column/sizes.toml

.PHONY: all signoff test lut comparator comparator_cm comparator_main column column-search sinks logic reference current predictions netlist layout drc lvs pex spec studies clean

all: signoff

# ---------------------------------------------------------------- set-up

$(VENV)/installed: pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# ---------------------------------------------------------------- tables

lut: build/lut/lut.json

# the venv is order-only, so that reinstalling it keeps the tables
build/lut/lut.json: $(LUT_SOURCES) | $(VENV)/installed
	$(PYTHON) -m kakapo_sizer lut --pdk sky130A --devices $(LUT_DEVICES) --corners $(LUT_CORNERS)

# ---------------------------------------------------------------- sizing

comparator: $(SIZES)

# the sizer draws and extracts the cell, so the layout code is an input too
$(SIZES): build/lut/lut.json $(COMPARATOR_SOURCES)
	$(PYTHON) -m kakapo_sizer comparator --topology strongarm --sigma-os 3m --t-decide 10n --cload 15f

# the column's common-mode comparator, sized with a looser offset and time for
# the local logic's load, then checked with split inputs at three corners
comparator_cm: $(CM_SIZES)

$(CM_SIZES): build/lut/lut.json $(COMMON_SOURCES)
	$(PYTHON) -m kakapo_sizer comparator --topology strongarm --sigma-os 6m --t-decide 15n --cload 5f \
	    --name comparator_cm --common-mode

# the column's main comparator, sized for the loop: the offset row's 4 mV,
# what the strobe leaves of PHI1 at ss_hot, and the local logic's raw input
comparator_main: $(MAIN_SIZES)

$(MAIN_SIZES): build/lut/lut.json $(COMPARATOR_SOURCES)
	$(PYTHON) -m kakapo_sizer comparator --topology strongarm --sigma-os 4m --t-decide 15n --cload 10f \
	    --name comparator_main

# the matched sinks of the column at three corners
sinks: build/sinks/sinks.json

build/sinks/sinks.json: build/lut/lut.json $(SINK_SOURCES)
	$(PYTHON) -m kakapo_sizer sinks


# the packet tables decide the column's sizes, so the decks are inputs too;
# the loop model takes both comparators and the sinks, and the whole netlist
# holds every template
COLUMN_SPEC   := --bits 10 --fs 0.8 --fclk 20e6 --mode gain-offset
COLUMN_INPUTS := build/lut/lut.json $(MAIN_SIZES) $(CM_SIZES) build/sinks/sinks.json $(COLUMN_SOURCES)

# the searches' picks, so that CI measures only the chosen design; column-search
# runs every candidate, and doc/ci_budget.rst names its run
COLUMN_PICKS  := --m5-fingers 12 --transfer-gate 3 --ladder-current 4u \
                 --switch-widths precharge=2,source_reset=8,gate=1,steer_n=0.5,exchange=2,reset=0.5

column: $(COLUMN)

$(COLUMN): $(COLUMN_INPUTS)
	$(PYTHON) -m kakapo_sizer column $(COLUMN_SPEC) $(COLUMN_PICKS)

column-search: $(COLUMN_INPUTS)
	$(PYTHON) -m kakapo_sizer column $(COLUMN_SPEC)

# the column's local logic at three corners, loaded by the gates that the
# whole column netlist hangs on each of its outputs
logic: build/logic/logic.json

build/logic/logic.json: $(COLUMN) $(LOGIC_SOURCES)
	$(PYTHON) -m kakapo_sizer logic --column build/column/column.spice

# the reference cell of a 16-column tile, sized for the column's K at tt and
# loaded by 16 of its reference paths at three corners
reference: build/reference/reference.json

build/reference/reference.json: $(COLUMN) $(REFERENCE_SOURCES)
	$(PYTHON) -m kakapo_sizer reference --jobs 3

# the column's current part by part against its transients at three corners,
# with the reference cell's share in place of the column's own ladder
current: build/current/current.json

build/current/current.json: $(COLUMN) $(MAIN_SIZES) $(CM_SIZES) build/sinks/sinks.json build/logic/logic.json \
                            build/reference/reference.json $(CURRENT_SOURCES)
	$(PYTHON) -m kakapo_sizer current

# ---------------------------------------------------------------- build

netlist: $(SIZES)
	$(PYTHON) -m kakapo_sizer netlist $(CELL) --sizes $(SIZES)

layout: netlist
	$(PYTHON) -m kakapo_sizer layout $(CELL) --sizes $(SIZES)
	$(PYTHON) -m kakapo_sizer guard-ring build/$(CELL)/$(CELL).gds

# ---------------------------------------------------------------- sign-off

drc lvs pex spec: layout
	$(SIGNOFF) run $(CONFIG) --only $@

signoff: layout
	$(SIGNOFF) run $(CONFIG)
	$(PYTHON) -m kakapo_sizer predictions

predictions:
	$(PYTHON) -m kakapo_sizer predictions

# ---------------------------------------------------------------- tests

# the sizer's tests read the tables
test: build/lut/lut.json
	$(PYTHON) -m pytest -q

# ---------------------------------------------------------------- studies
# Runs in build/studies, where a copy of the kit's spinit serves as .spiceinit.

STUDIES := build/studies

studies: lut
	rm -rf $(STUDIES)
	mkdir -p $(STUDIES)
	cp studies/*.sp studies/*.py $(STUDIES)/
	cp $(PDK_ROOT)/sky130A/libs.tech/combined/spinit $(STUDIES)/.spiceinit
	echo "set num_threads=1" >> $(STUDIES)/.spiceinit
	cd $(STUDIES) && ngspice -b packet_channel_charge.sp > packet_channel_charge.txt
	cd $(STUDIES) && ngspice -b sink_gm_over_id.sp > sink_gm_over_id.txt
	cd $(STUDIES) && OMP_NUM_THREADS=1 $(abspath $(PYTHON)) half_interleave.py > half_interleave.txt
	cd $(STUDIES) && ngspice -b finger_width.sp > finger_width.txt
	cd $(STUDIES) && $(abspath $(PYTHON)) lut_length_interpolation.py $(abspath build/lut) > lut_length_interpolation.txt
	cd $(STUDIES) && $(abspath $(PYTHON)) column_paths.py runs > column_paths.txt

clean:
	rm -rf build
