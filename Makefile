# Cavlume: simulation, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test pytest signoff layout netlists tools clean

all: test

KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# whole circuit at typical, and the main plot
sim: tools layout
	$(SIGNOFF) sim signoff/cavlume.toml system --corner typical --samples 0
	$(PYTHON) -m cavlume.plot build/signoff/cavlume.sim.system/spec/system doc/img/system_typical.png

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole; the drawn core is built first
signoff: tools layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit $$?; \
	done

# drawn core: build/layout/cav_core.gds and its picture doc/img/cav_core_layout.png
layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/cav_core.py

# committed generated netlists; pytest fails while they are stale
netlists:
	$(PYTHON) -m cavlume.loopnet

tools:
	@for tool in ngspice $(KLAYOUT) $(SIGNOFF) $(PYTHON); do \
		command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done

clean:
	rm -rf build spec
