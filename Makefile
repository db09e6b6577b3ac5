# clkgen build and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk
export TMPDIR := /tmp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl sim test measure-test signoff layout layout-png ring-sweep ring-need chain budget trip crossings crossing-seeds fixed-compare startup-check rule-check clean

all: rtl

rtl: sequencer

include Makefile.sequencer
include Makefile.flow
include Makefile.logic
include Makefile.datasheet

# Run the clock bench once at typical
sim: rtl layout
	$(SIGNOFF) sim signoff/clkgen.toml clock --corner typ --samples 0 --at vdd=1.2

# Sweep the ring alone: against vctrl, then over supply and temperature
ring-sweep: rtl
	$(SIGNOFF) sim $(BUDGET) ring_alone --corner typ --at vctrl=0.3,0.4,0.5,0.6,0.7 --at tstop=6u
	$(SIGNOFF) sim $(BUDGET) ring_alone --corner typ --at vdd=1.08,1.2,1.32
	$(SIGNOFF) sim $(BUDGET) ring_alone --corner typ --at temp=-40,27,125
	$(SIGNOFF) sim $(BUDGET) nonoverlap_alone $(BUDGET_POINTS)

# Compensation budget: the ring's need, the chain's delivery, and the predicted error
BUDGET := characterisation/budget.toml
BUDGET_POINTS := --corner typ,slow_cold,slow_hot,fast_cold,fast_hot --at vdd=1.08,1.32

ring-need:
	@mkdir -p build/budget
	$(SIGNOFF) sim $(BUDGET) ring_need $(BUDGET_POINTS) --out build/signoff/ring_need > build/budget/ring_need.log; \
	  status=$$?; cat build/budget/ring_need.log; exit $$status

chain:
	@mkdir -p build/budget
	$(SIGNOFF) sim $(BUDGET) chain $(BUDGET_POINTS) --out build/signoff/chain > build/budget/chain.log; \
	  status=$$?; cat build/budget/chain.log; exit $$status

budget: ring-need chain
	$(PYTHON) characterisation/budget.py build/budget/ring_need.log build/budget/chain.log

# Find the supply at which bias_ok rises on a slow ramp, at every corner
trip:
	$(SIGNOFF) sim $(BUDGET) trip --corner typ,slow_cold,slow_hot,fast_cold,fast_hot

# Run the bias chain and the clock at the crossings of the passive corners
# The chain bench probes devices by their schematic names, so it runs on the schematic ring.
crossings: rtl
	$(SIGNOFF) sim characterisation/crossings.toml chain --schematic --at vdd=1.08,1.32
	$(SIGNOFF) sim characterisation/crossings.toml clock --at vdd=1.08,1.32

# Run the clock with mismatch at the slow and fast extremes
crossing-seeds: rtl
	$(SIGNOFF) sim signoff/clkgen.toml clock --corner slow_cold,fast_hot --samples 20

# Compare the tuned clock with vctrl held at its typical value
fixed-compare: rtl
	$(SIGNOFF) sim characterisation/fixed.toml clock fixed $(BUDGET_POINTS)

# Run the measurement tests
measure-test:
	$(PYTHON) -m pytest -v tests

# Draw the ring and the non-overlap generator into build/layout
layout:
	$(or $(PYTHON_EXE),$(PYTHON)) scripts/layout_ring.py
	$(or $(PYTHON_EXE),$(PYTHON)) scripts/layout_nonoverlap.py

# Draw the pictures of both blocks in doc
layout-png: layout
	$(or $(PYTHON_EXE),$(PYTHON)) scripts/layout_png.py build/layout/ring.gds doc/ring.png build/layout/nonoverlap.gds doc/nonoverlap.png

# Run every sign-off configuration, then show the open items
signoff: rtl layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== open items (signoff/pending)"; \
	grep -v '^\s*$$' signoff/pending; \
	exit $$status

test: measure-test rule-check signoff

clean:
	rm -rf build

# Start the macro with en tied to vdd: mismatch samples and a ten times faster ramp
startup-check: rtl
	$(SIGNOFF) sim signoff/clkgen.toml startup --corner typ --samples 5
	$(SIGNOFF) sim signoff/clkgen.toml startup --corner typ,slow_cold,fast_hot --at ramp=0.2u

# Measure LU.b and the wide-line spaces of the drawn blocks
rule-check: layout
	$(PYTHON) scripts/rule_check.py build/layout/ring.gds build/layout/nonoverlap.gds
