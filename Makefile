# clkgen build and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk
export TMPDIR := /tmp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl sim test measure-test signoff ring-sweep bias-sweep crossings fixed-compare startup-check clean

all: rtl

rtl: sequencer

include Makefile.sequencer

# Run the clock bench at typical
sim: rtl
	$(SIGNOFF) sim signoff/clkgen.toml clock --corner typ

# Sweep the ring alone: against vctrl, then with vbp held over supply and temperature
ring-sweep: rtl
	$(SIGNOFF) sim signoff/clkgen.toml ring_alone --corner typ --at vctrl=0.3,0.4,0.5,0.6,0.7 --at tstop=6u
	$(SIGNOFF) sim signoff/clkgen.toml ring_alone --corner typ --at vdd=1.08,1.2,1.32
	$(SIGNOFF) sim signoff/clkgen.toml ring_alone --corner typ --at temp=-40,27,125
	$(SIGNOFF) sim signoff/clkgen.toml ring_alone --corner typ --at vbp_held=1 --at vdd=1.08,1.2,1.32 --at tstop=6u
	$(SIGNOFF) sim signoff/clkgen.toml nonoverlap_alone --corner typ,slow_cold,slow_hot,fast_cold,fast_hot

# Sweep the monitor and scaler at every corner and both supply ends
bias-sweep:
	$(SIGNOFF) sim signoff/clkgen.toml bias --corner typ,slow_cold,slow_hot,fast_cold,fast_hot --at vdd=1.08,1.32

# Run the bias chain and the clock at the crossings of the passive corners
crossings: rtl
	$(SIGNOFF) sim characterisation/crossings.toml bias clock

# Compare the tuned clock with vctrl held at its typical value
fixed-compare: rtl
	$(SIGNOFF) sim signoff/clkgen.toml clock fixed --samples 0

# Run the measurement tests
measure-test:
	$(PYTHON) -m pytest -v tests

# Run every sign-off configuration, then show the open items
signoff: rtl
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== open items (signoff/pending)"; \
	grep -v '^\s*$$' signoff/pending; \
	exit $$status

test: measure-test signoff

clean:
	rm -rf build

# Start the macro with en tied to vdd: mismatch samples and a ten times faster ramp
startup-check: rtl
	$(SIGNOFF) sim signoff/clkgen.toml startup --corner typ --samples 5
	$(SIGNOFF) sim signoff/clkgen.toml startup --corner typ,slow_cold,fast_hot --at ramp=0.2u
