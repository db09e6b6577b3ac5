# clkgen build and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk
export TMPDIR := /tmp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl sim test measure-test signoff clean

all: rtl

rtl: sequencer

include Makefile.sequencer

# Run the clock bench at typical
sim: rtl
	$(SIGNOFF) sim signoff/clkgen.toml clock --corner typ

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
