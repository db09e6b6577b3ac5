# clkgen build and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk
export TMPDIR := /tmp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl sim test measure-test signoff layout layout-png ring-sweep ring-need chain budget trip crossings monitor-share crossing-seeds wake-seeds fixed-compare startup-check rule-check clean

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
# The need is measured on the drawn ring and non-overlap generator. The chain bench probes devices by
# their schematic names, which extraction renumbers, so it runs on the schematics.
BUDGET := characterisation/budget.toml
BUDGET_LOCKED := typ,slow_cold,slow_hot,fast_cold,fast_hot
BUDGET_CROSSINGS := slow_bcs_cold,slow_bcs_hot,fast_wcs_cold,fast_wcs_hot
BUDGET_SUPPLIES := 1.08,1.32
BUDGET_POINTS := --corner $(BUDGET_LOCKED) --at vdd=$(BUDGET_SUPPLIES)
BUDGET_ALL_POINTS := --corner $(BUDGET_LOCKED),$(BUDGET_CROSSINGS) --at vdd=$(BUDGET_SUPPLIES)
BUDGET_JOBS ?= 2
BUDGET_LOGS ?= build/budget
BUDGET_RUNS ?= build/signoff

ring-need: layout
	@mkdir -p $(BUDGET_LOGS)
	$(SIGNOFF) sim $(BUDGET) ring_need $(BUDGET_ALL_POINTS) -j $(BUDGET_JOBS) --out $(BUDGET_RUNS)/ring_need > $(BUDGET_LOGS)/ring_need.log; \
	  status=$$?; cat $(BUDGET_LOGS)/ring_need.log; exit $$status

chain:
	@mkdir -p $(BUDGET_LOGS)
	$(SIGNOFF) sim $(BUDGET) chain --schematic $(BUDGET_ALL_POINTS) -j $(BUDGET_JOBS) --out $(BUDGET_RUNS)/chain > $(BUDGET_LOGS)/chain.log; \
	  status=$$?; cat $(BUDGET_LOGS)/chain.log; exit $$status

budget: ring-need chain
	$(PYTHON) characterisation/budget.py $(BUDGET_LOGS)/ring_need.log $(BUDGET_LOGS)/chain.log \
	  --locked $(BUDGET_LOCKED) --crossings $(BUDGET_CROSSINGS) --vdd $(BUDGET_SUPPLIES)

# Find the supply at which bias_ok rises on a slow ramp, at every corner
trip:
	$(SIGNOFF) sim $(BUDGET) trip --corner typ,slow_cold,slow_hot,fast_cold,fast_hot

# Run the clock on the drawn core at the crossings of the passive corners
# The chain at the crossings is part of make chain.
crossings: rtl layout
	$(SIGNOFF) sim characterisation/crossings.toml clock --at vdd=$(BUDGET_SUPPLIES)

# Run the tuned clock, the clock with vctrl held and the clock with vmon held, at the ten points
monitor-share: rtl layout
	@mkdir -p $(BUDGET_LOGS)
	$(SIGNOFF) sim characterisation/fixed.toml clock fixed held_vmon $(BUDGET_POINTS) -j $(BUDGET_JOBS) --out $(BUDGET_RUNS)/monitor_share > $(BUDGET_LOGS)/monitor_share.log; \
	  status=$$?; cat $(BUDGET_LOGS)/monitor_share.log; exit $$status

# Run the clock with mismatch at the slow and fast extremes
crossing-seeds: rtl
	$(SIGNOFF) sim signoff/clkgen.toml clock --corner slow_cold,fast_hot --samples 20

# Run the wake-up with 20 mismatch samples at slow_cold, whose wake-up is the longest
wake-seeds: rtl layout
	$(SIGNOFF) sim characterisation/wake.toml wake --corner slow_cold --samples 20 -j $(BUDGET_JOBS) --out $(BUDGET_RUNS)/wake_seeds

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
