# Cavlume: simulation, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test pytest signoff layout model records rules netlists nodesets crossings datasheet tools clean

all: test

KLAYOUT ?= klayout
OPENVAF ?= openvaf
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# whole circuit at typical (wake-up, mode changes, dark to light), and the main plot; the
# plot is drawn even when a row misses, and the target then fails with signoff's status
SIM_BENCHES := wake system relight
sim: tools layout model
	@status=0; $(SIGNOFF) sim signoff/cavlume.toml $(SIM_BENCHES) --corner typical --samples 0 -j 3 \
		--out build/sim || status=$$?; \
	$(PYTHON) -m cavlume.plot build/sim doc/img/system_typical.png || exit $$?; exit $$status

test: pytest rules signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole; the drawn core is built first
signoff: tools layout model
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || status=$$?; \
	done; exit $$status

# drawn core: build/layout/cav_core.gds and its picture doc/img/cav_core_layout.png
layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/cav_core.py

# Verilog-A model of cav_top, loaded by every ngspice run of signoff/cavlume.toml ([spice] osdi)
model: build/model/cavlume.osdi

build/model/cavlume.osdi: model/cavlume.va
	@command -v $(OPENVAF) >/dev/null || { echo "missing tool: $(OPENVAF)" >&2; exit 1; }
	@mkdir -p $(@D)
	$(OPENVAF) $< -o $@

# records too long for CI, on the model alone: build/records/*.txt and summary.txt. The card
# of each corner comes from the model bench runs in MODEL_RUN (--out folders of `signoff sim
# signoff/cavlume.toml model`); without any, the model's defaults at typical.
RECORD_CORNERS ?= typical
MODEL_RUN ?=
records: model
	$(PYTHON) -m cavlume.records --corner $(RECORD_CORNERS) $(addprefix --fits ,$(MODEL_RUN)) --out build/records

# our own measurement of LU.b and the wide-metal spacing on the drawn core
rules: layout
	$(PYTHON) -m cavlume.kitrules build/layout/cav_core.gds

# committed generated netlists; pytest fails while they are stale
netlists:
	$(PYTHON) -m cavlume.loopnet

# committed starting guesses, from the op_guess benches; rerun after a circuit change
nodesets: tools model
	$(PYTHON) -m cavlume.nodesets

# each block's shortest bench at the crossings of the ranges, outside CI (make -j4 crossings);
# the blocks run as schematics, the core's own bench on its extraction
CROSSING_BENCHES := block_ota block_eq block_bias block_path block_out
CROSSING_CORNERS := slow_cold fast_hot_low slow_cold_bcs fast_hot_wcs
crossings: $(CROSSING_BENCHES:%=build/crossings/%.log) build/crossings/core_sub.log
	@grep -H -e "=" -e "missed" -e "not measured" -e "rror" $^ | grep -v "^.*: *$$" || true

build/crossings/core_sub.log: CROSSING_CONFIG = bench/crossings_core.toml
build/crossings/core_sub.log: CROSSING_FLAGS =
build/crossings/%.log: CROSSING_CONFIG ?= bench/crossings.toml
build/crossings/%.log: CROSSING_FLAGS ?= --schematic
build/crossings/%.log: tools layout model
	@mkdir -p build/crossings
	@rm -f $@.part
	@for corner in $(CROSSING_CORNERS); do \
		echo "== $* $$corner" >> $@.part; \
		$(SIGNOFF) sim $(CROSSING_CONFIG) $* --corner $$corner --samples 0 $(CROSSING_FLAGS) >> $@.part 2>&1 \
			|| echo "== $* $$corner: signoff sim exit $$?" >> $@.part; \
	done
	@mv $@.part $@

# datasheet plots into doc/img/ from each bench at typical (make -j2 datasheet); the dark bench
# runs the 30 mismatch samples of row dark_residual, one at a time
DATASHEET_BENCHES := transfer step wake dark
datasheet: $(DATASHEET_BENCHES:%=build/datasheet/%.log)
	$(PYTHON) -m cavlume.sheet --out doc/img $(DATASHEET_BENCHES:%=build/datasheet/%)

build/datasheet/dark.log: DATASHEET_SAMPLES = 30
build/datasheet/%.log: DATASHEET_SAMPLES ?= 0
build/datasheet/%.log: tools layout model
	@mkdir -p build/datasheet
	@echo "== $* at typical, $(DATASHEET_SAMPLES) samples"
	@$(SIGNOFF) sim signoff/cavlume.toml $* --corner typical --samples $(DATASHEET_SAMPLES) -j 1 \
		--out build/datasheet/$* > $@.part 2>&1 || { tail -n 20 $@.part; exit 1; }
	@mv $@.part $@

tools:
	@for tool in ngspice $(KLAYOUT) $(SIGNOFF) $(PYTHON); do \
		command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done

clean:
	rm -rf build spec
