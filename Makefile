# BEARF build and sign-off

# The project's Python packages live in their own virtual environment, first on
# PATH for every recipe, so that the benches' python3 finds them too
VENV := $(CURDIR)/build/venv
PYTHON ?= $(VENV)/bin/python
# The machine image names its Python with the klayout module in PYTHON_EXE
PYTHON_EXE ?= /opt/eda/bin/python3
export PATH := $(VENV)/bin:$(PATH)
SIGNOFF ?= signoff
CONFIG := signoff/bearf.toml
# Every configuration in signoff/, the included limits files aside
CONFIGS := $(CONFIG) $(filter-out $(CONFIG) %.limits.toml,$(sort $(wildcard signoff/*.toml)))

# Run at most five simulations at once, because a whole-macro ngspice run holds
# about 3.8 GB and six of them nearly fill 24 GB. .ci/run sets this from the machine.
SIGNOFF_JOBS ?= 5

.PHONY: all venv rtl netlists layout implants test signoff checkerboard march check model-sweep model-agreement error-rate low-side clean

all: venv rtl netlists layout

# Create the virtual environment with the packages that the project imports
venv: $(VENV)/bin/python

$(VENV)/bin/python: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Compile the sequencer for d_cosim
rtl: build/rtl/bearf_seq.vvp

build/rtl/bearf_seq.vvp: rtl/bearf_seq.sv scripts/build_seq_cosim.sh
	bash scripts/build_seq_cosim.sh

# Regenerate the netlists and decks that scripts type out
netlists: venv build/seq_gates/bearf_seq.json
	$(PYTHON) scripts/gen_core.py cells/bearf_core.spice
	$(PYTHON) scripts/gen_seq_netlist.py build/seq_gates/bearf_seq.json cells/bearf_seq_gates.spice
	$(PYTHON) scripts/gen_benches.py

# Map the sequencer to the kit's cells with Yosys
build/seq_gates/bearf_seq.json: rtl/bearf_seq.sv scripts/synth_seq.sh
	bash scripts/synth_seq.sh

# Draw every block's layout with klayout.db, one script a block in layout/
LAYOUT_BLOCKS := $(patsubst layout/draw_%.py,%,$(wildcard layout/draw_*.py))

layout: $(patsubst %,build/gds/bearf_%.gds,$(LAYOUT_BLOCKS))

build/gds/bearf_column.gds: layout/sense_tile.py
build/gds/bearf_decoder.gds: scripts/gen_decoder.py
build/gds/bearf_wgate.gds: layout/draw_dff.py
build/gds/bearf_ctrl.gds: cells/bearf_ctrl.spice layout/draw_dff.py

# Every block takes its layers and drawing primitives from one module, the column's tracks from its script
$(patsubst %,build/gds/bearf_%.gds,$(LAYOUT_BLOCKS)): layout/kit.py layout/draw_column.py

build/gds/bearf_%.gds: layout/draw_%.py
	mkdir -p build/gds
	$(PYTHON_EXE) $< $@

# The kit's enclosure of diffusion and tap by psdm and nsdm and its spacing of npc
# to a gate, which the sign-off's DRC decks leave out, on every drawn block
implants: layout
	$(PYTHON_EXE) layout/check_implants.py $(patsubst %,build/gds/bearf_%.gds,$(LAYOUT_BLOCKS))

# Unit tests of the project's own measurements and generators
test: venv
	PYTHON_EXE=$(PYTHON_EXE) $(PYTHON) -m pytest -q tests

# Whole sign-off run of every configuration at every corner
signoff: all
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config || status=1; done; exit $$status

# Main job: checkerboard write and read at the typical corner
checkerboard: all
	$(SIGNOFF) sim $(CONFIG) checkerboard --corner tt

# March C- on the transistors at tt, at ss_cold, the corner with the smallest read margin, and at fs_hot, where solid words move VREF most
MARCH_CORNERS := tt ss_cold fs_hot

march: $(addprefix march-,$(MARCH_CORNERS))

march-%: all
	$(SIGNOFF) sim $(CONFIG) march --corner $* --out build/march/$*

# Read margin and error rate of the model against rows and supply, outside CI. It
# takes the extracted column and ngspice's start-up file from the last sign-off run.
MODEL_SPICEINIT := $(CURDIR)/build/signoff/bearf/spice
model-sweep: venv
	SPICE_USERINIT_DIR=$(MODEL_SPICEINIT) $(PYTHON) scripts/model_sweep.py

# The model against column_read's transistors for every sample of the last sign-off run, outside CI
COLUMN_READ_RUNS ?= build/signoff/bearf/spec/column_read
model-agreement: venv
	SPICE_USERINIT_DIR=$(MODEL_SPICEINIT) $(PYTHON) scripts/model_agreement.py $(COLUMN_READ_RUNS) --samples 20

# column_read with the stored-1 side searched in full at every corner, outside CI
LOW_SIDE_CORNERS := tt ss_cold ff_hot fs_hot sf_hot

low-side: $(addprefix low-side-,$(LOW_SIDE_CORNERS))

low-side-%: all
	$(SIGNOFF) sim $(CONFIG) column_read_low --corner $* --out build/low_side/$*

# A million seeded reads on the model at every corner, outside CI
error-rate: venv
	SPICE_USERINIT_DIR=$(MODEL_SPICEINIT) $(PYTHON) scripts/error_rate.py

check: test implants signoff

clean:
	rm -rf build spec
