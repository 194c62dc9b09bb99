PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/pentac.toml
CORNER ?= tt

-include Makefile.cosim

.PHONY: all setup netlists layout picture plots ramp flow test check signoff clean crossings headroom-sweep decide-fast whole-array bubble-table couplings offset-second-draw step-check

all: netlists cosim layout

setup:
	$(PYTHON) -m pip install --quiet -e ".[test]"

# NETLISTS
netlists: spice/pentac_ladder.spice spice/pentac_core.spice spice/pentac_slice.spice bench/ramp_core.inc bench/core_open.inc

spice/pentac_ladder.spice: spice/gen_ladder.py
	$(PYTHON) spice/gen_ladder.py

spice/pentac_core.spice spice/pentac_sizes.spice bench/ramp_core.inc bench/core_open.inc: spice/gen_core.py spice/sizes.py spice/gen_ladder.py \
		spice/flatten.py spice/pentac_clkgen.spice $(wildcard spice/pentac_cmp_[np]tail*.spice spice/pentac_sa_*.spice spice/pentac_sr_*.spice)
	$(PYTHON) spice/gen_core.py

spice/pentac_slice.spice spice/pentac_cmp_tap1.spice spice/pentac_cmp_tap31.spice: spice/gen_drawn.py spice/sizes.py spice/gen_ladder.py
	$(PYTHON) spice/gen_drawn.py

# LAYOUT
# klayout.db comes with the Python that $PYTHON_EXE names.
# One script draws every cell, each named by its GDS file.
LAYOUT_CELLS := pentac_slice pentac_cmp_tap1 pentac_cmp_tap31

layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/pentac_slice.py spice/sizes.py spice/gen_ladder.py
	$(LAYOUT_PYTHON) layout/pentac_slice.py $@

picture: build/gds/pentac_slice.gds
	klayout -zz -r layout/render.py -rd gds=$< -rd png=doc/pentac_slice.png

# DATASHEET CURVES
# Drawn from the folders of a finished make check and make headroom-sweep.
RUN ?= build/signoff/pentac
SWEEP ?= build/signoff/headroom_sweep

plots:
	$(PYTHON) -m pip install --quiet -e ".[plots]"
	$(PYTHON) doc/plots.py --run $(RUN) --sweep $(SWEEP)

# MAIN JOB
ramp: setup all
	signoff sim $(CONFIG) ramp --corner $(CORNER)

bench-%: all
	signoff sim $(CONFIG) $* --corner $(CORNER)

# ENCODER FLOW
# The stock OpenROAD flow on the encoder, with its figures at the slow and the fast corner.
flow:
	flow/run_flow.sh build/flow

# DESIGN RUNS OUTSIDE CI
# Each block's shortest bench at the crossings of the specification's ranges, and
# the crossover headroom over every tap pair at every locked corner. Results go to
# build/signoff/crossings and build/signoff/headroom_sweep.
CROSSING_CORNERS := ss_cold,ff_lowv_hot,ss_cold_low_rc,ff_hot_high_rc
CROSSING_BENCHES := ladder clkgen headroom slice_delay offset_ntail offset_ptail kickback
BENCHES ?= $(CROSSING_BENCHES)

crossings: all
	$(PYTHON) bench/crossings.py
	signoff sim build/crossings/pentac.toml $(BENCHES) -j 3 --corner $(CROSSING_CORNERS) --samples 2 \
		--out build/signoff/crossings

headroom-sweep: all
	signoff sim $(CONFIG) headroom -j 2 --corner tt,ss_cold,ff_hot --at sweep=1,2,3,4,5,6,7,8,9,10,11,12,13,14,15,16,17,18,19 \
		--out build/signoff/headroom_sweep

# Both offset rows on another draw of 30 mismatch samples, to check that a sizing change is
# not fitted to the draw that CI uses.
offset-second-draw: all
	signoff sim $(CONFIG) offset_ntail offset_ptail -j 8 --corner tt,ss_cold --seed 2 \
		--out build/signoff/offset_second_draw

# Fastest decision of the slice at ff_hot, drawn and schematic, which sets the encoder's
# minimum input delay in flow/pentac_encoder.sdc. The deck runs in a copy of the slice's
# configuration without its fault.
decide-fast: all
	mkdir -p build/decide_fast
	sed '/^# PLANTED FAULT/,$$d' signoff/pentac_slice.toml > build/decide_fast/pentac_slice.toml
	printf '\n[[bench]]\nname = "decide_fast"\ndeck = "flow/decide_fast.sp"\n' >> build/decide_fast/pentac_slice.toml
	signoff sim build/decide_fast/pentac_slice.toml decide_fast --corner ff_hot --out build/signoff/decide_fast
	signoff sim build/decide_fast/pentac_slice.toml decide_fast --corner ff_hot --schematic \
		--out build/signoff/decide_fast_schematic

# The drawn comparators' bench with the whole array in place of its equal load, at ss_cold,
# into build/signoff/whole_array; about five times the CPU time of the bench in CI.
whole-array: all
	mkdir -p build/whole_array
	sed 's/ pentac_core_open$$/ pentac_core_whole/' bench/slice_delay.sp > build/whole_array/slice_delay.sp
	sed 's#^deck = "bench/slice_delay.sp"$$#deck = "build/whole_array/slice_delay.sp"#' $(CONFIG) > build/whole_array/pentac.toml
	grep -q ' pentac_core_whole$$' build/whole_array/slice_delay.sp
	grep -q '^deck = "build/whole_array/slice_delay.sp"$$' build/whole_array/pentac.toml
	signoff sim build/whole_array/pentac.toml slice_delay -j 2 --corner ss_cold --at range_end=0,1 \
		--out build/signoff/whole_array

# TIME STEPS
# Each search and timed decision at 5 ps and at its candidate settings (step limit and
# reltol), at tt, ss_cold and ff_hot, into build/signoff/step_check, then the table against
# 5 ps. SEED draws other samples, and STEP_CHECK="--report" reprints the table from the
# runs there are.
step-check: all
	$(PYTHON) bench/step_check.py $(if $(SEED),--seed $(SEED)) $(STEP_CHECK)

# ENCODER TABLE FOR THE MODEL TESTS
# DOUT of the RTL for every single-bubble thermometer code; tests/test_model.py
# regenerates it and compares.
bubble-table:
	mkdir -p build/bubbles
	iverilog -g2012 -s single_bubbles_tb -o build/bubbles/tb.vvp rtl/pentac_encoder.sv tests/cases/single_bubbles_tb.sv
	vvp -n build/bubbles/tb.vvp | grep -E '^(#|[01]{31} [0-9]+$$)' > tests/cases/single_bubbles.txt

# LATCH COUPLINGS
# One variable a drawn cell: its configuration, then the arguments of pentac.couplings.
# Each --pair is A:B with B the mirror of A, and --mirror maps nets without reporting them:
# the input holds, and VIN with the tap that it is compared against. A net takes one mirror,
# so in the slice VIN is mapped to TAP13 and the tap-12 rows show VIN and TAP12 apart. Net
# names are the schematic's. Every cell is extracted and measured even when one fails, and the
# target fails if any did, a missing configuration too.
COUPLINGS_pentac_slice := signoff/pentac_slice.toml \
	--pair OUTM12:OUTP12 --pair DM12:DP12 --pair Q12:QB12 --pair XSR12_PQ:XSR12_PQB --mirror HIN12:HREF12 \
	--pair OUTM13:OUTP13 --pair DM13:DP13 --pair Q13:QB13 --pair XSR13_NQ:XSR13_NQB --mirror HIN13:HREF13 --mirror VIN:TAP13
COUPLINGS_pentac_cmp_tap1 := signoff/pentac_cmp_tap1.toml \
	--pair OUTM:OUTP --pair DM:DP --pair Q:QB --pair XSR_PQ:XSR_PQB --mirror HIN:HREF --mirror VIN:VREF
COUPLINGS_pentac_cmp_tap31 := signoff/pentac_cmp_tap31.toml \
	--pair OUTM:OUTP --pair DM:DP --pair Q:QB --pair XSR_NQ:XSR_NQB --mirror HIN:HREF --mirror VIN:VREF
COUPLING_CELLS = $(sort $(patsubst COUPLINGS_%,%,$(filter COUPLINGS_%,$(.VARIABLES))))

couplings: layout
	status=0; $(foreach cell,$(COUPLING_CELLS),{ signoff extract $(firstword $(COUPLINGS_$(cell))) $(cell) && \
		$(PYTHON) -m pentac.couplings build/extracted/$(cell).spice $(wordlist 2,999,$(COUPLINGS_$(cell))); } || status=1;) \
		exit $$status

# TESTS AND SIGN-OFF
test: setup
	$(PYTHON) -m pytest -q tests

# Every configuration runs even when one fails, and the target fails if any did.
signoff: all
	status=0; for config in $(CONFIG) signoff/pentac_slice.toml signoff/pentac_cmp_tap1.toml signoff/pentac_cmp_tap31.toml; do signoff run $$config || status=1; done; exit $$status

check: test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec
