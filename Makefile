# Residue stage: build, tests and sign-off.

PYTHON ?= /usr/bin/python3
PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIB := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typ
# compiled PCell code stays in build/, so that two runs never write the kit's caches at once
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache klayout -zz

.PHONY: all deps sequencer layout layout-png test pytest signoff pending logic flow model spectrum comparator readout crossed ringamp-transfer ringamp-loop ringamp-quiescent memory sine cputime clean

all: sequencer build/next_stage_core.spice layout

# Debian packages that the build and the tests use
build/deps.stamp:
	@mkdir -p build
	@missing=""; \
	for tool in yosys ngspice klayout signoff iverilog vvp openroad; do command -v $$tool >/dev/null || missing="$$missing $$tool"; done; \
	if [ -n "$$missing" ]; then echo "required tools not found:$$missing"; exit 1; fi
	@if ! $(PYTHON) -c 'import pytest, numpy' 2>/dev/null; then \
		apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y python3-pytest python3-numpy; fi
	@touch $@

deps: build/deps.stamp

sequencer: build/wake_sequencer.spice

build/wake_sequencer.json: rtl/wake_sequencer.sv scripts/synth_sequencer.tcl | build/deps.stamp
	LIB=$(LIB) yosys -q -c scripts/synth_sequencer.tcl > build/wake_sequencer.yosys.log

build/wake_sequencer.spice: build/wake_sequencer.json scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice \
		--top wake_sequencer --output $@

# The benches' next stage: the core with 200 fF Cs and Cf, under its own name, with its ringamps
# from their schematic, which halves the cost of its amplifier against the extracted pair. The
# copy must change exactly the four capacitor lines and the pair's instance.
build/next_stage_core.spice: circuits/stage_core.spice circuits/ringamp_pair.spice circuits/ringamp.spice
	@mkdir -p build
	sed -e 's/^\.subckt stage_core /.subckt next_stage_core /' -e 's/^\.ends stage_core/.ends next_stage_core/' \
		-e '/^Xc[sf]_[pn] /s/ w=16.33u l=16.33u$$/ w=11.55u l=11.55u/' \
		-e '/^Xamps /s/ ringamp_pair$$/ next_ringamp_pair/' circuits/stage_core.spice > $@.tmp
	sed -e '/^\.include/d' -e 's/^\.subckt ringamp_pair /.subckt next_ringamp_pair /' \
		-e 's/ ringamp$$/ next_ringamp/' -e 's/^\.ends.*/.ends next_ringamp_pair/' circuits/ringamp_pair.spice >> $@.tmp
	sed -e 's/^\.subckt ringamp /.subckt next_ringamp /' -e 's/^\.ends ringamp/.ends next_ringamp/' \
		circuits/ringamp.spice >> $@.tmp
	test "$$(grep -c ' w=11.55u l=11.55u$$' $@.tmp)" = 4
	test "$$(grep -c '^\.subckt next_stage_core \|^\.subckt next_ringamp_pair \|^\.subckt next_ringamp ' $@.tmp)" = 3
	test "$$(grep -c '^X.* next_ringamp_pair$$' $@.tmp)" = 1
	test "$$(grep -c '^X.* next_ringamp$$' $@.tmp)" = 2
	mv $@.tmp $@

# drawn ringamp pair, which every stage bench simulates extracted
layout: build/gds/ringamp_pair.gds build/lvs/ringamp_pair.spice build/lvs/ringamp.spice

# LVS view: the schematic without its estimated wire loads, which the layout draws as real wires
build/lvs/%.spice: circuits/%.spice
	@mkdir -p build/lvs
	grep -v -w cparasitic $< > $@

# KLayout exits 0 when the script stops with an error, so a missing GDS is the failure.
build/gds/ringamp_pair.gds: layout/ringamp_pair.py circuits/ringamp.spice circuits/ringamp_pair.spice | build/deps.stamp
	rm -f $@
	$(KLAYOUT) -r layout/ringamp_pair.py -rd out=$@
	test -s $@

layout-png: build/gds/ringamp_pair.gds
	$(KLAYOUT) -r layout/ringamp_pair_png.py -rd gds=$< -rd png=doc/ringamp_pair_layout.png

pytest: all
	$(PYTHON) -m pytest -q tests

# The configurations run at once, each with its log in build/, printed when all have ended.
signoff: all layout
	@status=0; pids=""; for config in $(CONFIGS); do \
		signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: pytest signoff

# sequencer: self-checking bench and reset test, on the RTL and a fresh gate netlist
logic: | build/deps.stamp
	$(PYTHON) benches/logic/sequencer.py build/logic

# sequencer through the stock OpenROAD flow, with its own two-corner STA
flow: | build/deps.stamp
	$(PYTHON) flow/run_flow.py

# the stage model's command benches at one corner
model: all
	signoff sim signoff/stage.toml model --corner $(CORNER)

spectrum: all
	signoff sim signoff/stage.toml spectrum --corner $(CORNER)

# Sweeps and block benches kept out of CI; results go to doc/design_notes.md
comparator: all
	signoff sim signoff/stage.toml comparator --corner slow

readout: all
	signoff sim signoff/stage.toml readout --corner $(CORNER)

# block benches at the crossed corners
crossed: all
	@status=0; for bench in comparator bootstrap clock_gen pair_step startup; do \
		signoff sim signoff/crossed/crossed.toml $$bench \
			--corner sf_low,sf_high,fs_low,fs_high,slow_hot_low,slow_hot_high,fast_cold_low,fast_cold_high \
			--out build/signoff/crossed.$$bench || status=1; \
	done; exit $$status

# the transfer with the DZD devices, then on a copy of the circuits without them
build/nodzd/ringamp.spice: $(wildcard circuits/*.spice)
	@mkdir -p build/nodzd
	cp circuits/*.spice build/nodzd/
	grep -v '^XDZ' circuits/ringamp.spice > $@

ringamp-transfer: all build/nodzd/ringamp.spice
	@status=0; \
	signoff sim signoff/stage.toml ringamp_transfer --corner typ,slow,fast \
		--out build/signoff/ringamp_transfer || status=1; \
	signoff sim signoff/stage.toml ringamp_transfer --corner typ,slow,fast -D circuits=build/nodzd \
		--out build/signoff/ringamp_transfer.nodzd || status=1; \
	exit $$status

ringamp-loop: all
	signoff sim signoff/stage.toml ringamp_loop --corner typ,slow,fast --out build/signoff/ringamp_loop

# process corners, the crossed ones, then the eight mismatch samples at slow
ringamp-quiescent: all
	@status=0; \
	signoff sim signoff/stage.toml ringamp_quiescent --schematic --corner typ,slow,fast \
		--out build/signoff/ringamp_quiescent || status=1; \
	signoff sim signoff/crossed/crossed.toml ringamp_quiescent --schematic --corner sf_low,sf_high,fs_low,fs_high \
		--out build/signoff/ringamp_quiescent.crossed || status=1; \
	signoff sim signoff/stage.toml ringamp_quiescent --schematic --corner slow --samples 8 \
		--out build/signoff/ringamp_quiescent.samples || status=1; \
	exit $$status

# whole stage core: memory of the previous conversion, and a coherent sine, three runs at a time
memory: all
	signoff sim signoff/stage.toml memory --corner typ,slow,fast -j 3 --out build/signoff/memory

sine: all
	signoff sim signoff/stage.toml sine --corner typ,slow,fast -j 3 --out build/signoff/sine

# CPU seconds of one whole-stage clock: the stage bench simulates 25 clocks at typical
cputime: all
	@start=$$(date +%s); signoff sim signoff/stage.toml stage --corner typ; end=$$(date +%s); \
	echo "stage bench: $$((end - start)) s for 25 clocks, $$(( (end - start) / 25 )) s a clock"

clean:
	rm -rf build
