PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/pentac.toml
CORNER ?= tt

-include Makefile.cosim

.PHONY: all setup netlists layout picture ramp test check signoff clean

all: netlists cosim layout

setup:
	$(PYTHON) -m pip install --quiet -e ".[test]"

# NETLISTS
netlists: spice/pentac_ladder.spice spice/pentac_core.spice

spice/pentac_ladder.spice: spice/gen_ladder.py
	$(PYTHON) spice/gen_ladder.py

spice/pentac_core.spice: spice/gen_core.py
	$(PYTHON) spice/gen_core.py

# LAYOUT
# klayout.db comes with the Python that $PYTHON_EXE names.
layout: build/gds/pentac_slice.gds

build/gds/pentac_slice.gds: layout/pentac_slice.py
	$(LAYOUT_PYTHON) layout/pentac_slice.py $@

picture: build/gds/pentac_slice.gds
	klayout -zz -r layout/render.py -rd gds=$< -rd png=doc/pentac_slice.png

# MAIN JOB
ramp: setup all
	signoff sim $(CONFIG) ramp --corner $(CORNER)

bench-%: all
	signoff sim $(CONFIG) $* --corner $(CORNER)

# TESTS AND SIGN-OFF
test: setup
	$(PYTHON) -m pytest -q tests

# Every configuration runs even when one fails, and the target fails if any did.
signoff: all
	status=0; for config in $(CONFIG) signoff/pentac_slice.toml; do signoff run $$config || status=1; done; exit $$status

check: test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec
