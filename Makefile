# BEARF build and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/bearf.toml

# Run at most six simulations at once: a whole-macro ngspice run holds 3.4 GB
# while it expands the kit's subcircuits, and eight of them exhaust 24 GB.
SIGNOFF_JOBS ?= 6

.PHONY: all rtl netlists test signoff checkerboard check clean

all: rtl netlists

# Compile the sequencer for d_cosim
rtl: build/rtl/bearf_seq.vvp

build/rtl/bearf_seq.vvp: rtl/bearf_seq.sv scripts/build_seq_cosim.sh
	bash scripts/build_seq_cosim.sh

# Regenerate the netlists and decks that scripts type out
netlists:
	$(PYTHON) scripts/gen_core.py cells/bearf_core.spice
	$(PYTHON) scripts/gen_benches.py

# Unit tests of the project's own measurements and generators
test:
	$(PYTHON) -m pytest -q tests

# Whole sign-off run at every corner
signoff: all
	$(SIGNOFF) run -j $(SIGNOFF_JOBS) $(CONFIG)

# Main job: checkerboard write and read at the typical corner
checkerboard: all
	$(SIGNOFF) sim $(CONFIG) checkerboard --corner tt

check: test signoff

clean:
	rm -rf build spec
