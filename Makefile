# Residue stage: build, tests and sign-off.

PYTHON ?= /usr/bin/python3
PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIB := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typ

.PHONY: all deps sequencer test pytest signoff pending comparator ringamp-ol cputime clean

all: sequencer

# Debian packages that the build and the tests use
build/deps.stamp:
	@mkdir -p build
	@missing=""; \
	for tool in yosys ngspice signoff; do command -v $$tool >/dev/null || missing="$$missing $$tool"; done; \
	if [ -n "$$missing" ]; then echo "required tools not found:$$missing"; exit 1; fi
	@if ! $(PYTHON) -c 'import pytest' 2>/dev/null; then \
		apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y python3-pytest; fi
	@touch $@

deps: build/deps.stamp

sequencer: build/wake_sequencer.spice

build/wake_sequencer.json: rtl/wake_sequencer.sv scripts/synth_sequencer.tcl | build/deps.stamp
	LIB=$(LIB) yosys -q -c scripts/synth_sequencer.tcl > build/wake_sequencer.yosys.log

build/wake_sequencer.spice: build/wake_sequencer.json scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice \
		--top wake_sequencer --output $@

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: pytest signoff

# Sweeps and block benches kept out of CI; results go to doc/design_notes.md
comparator: all
	signoff sim signoff/stage.toml comparator --corner slow

ringamp-ol: all
	signoff sim signoff/stage.toml ringamp_ol --corner $(CORNER)

# CPU seconds of one whole-stage clock: the stage bench simulates 25 clocks at typical
cputime: all
	@start=$$(date +%s); signoff sim signoff/stage.toml stage --corner typ; end=$$(date +%s); \
	echo "stage bench: $$((end - start)) s for 25 clocks, $$(( (end - start) / 25 )) s a clock"

clean:
	rm -rf build
