SHELL := /bin/bash
PY ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
export TMPDIR ?= /tmp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all gmid counter demo test pytest signoff sim trim-nominal clean layout extract model sweep jitter leakcurve

all: gmid counter layout model

gmid: build/gmid/nmos_tt.csv

build/gmid/nmos_tt.csv: knit/gmid.py knit/spice.py
	$(PY) -m knit.gmid --out build/gmid

counter: build/counter/knit_counter.spice build/counter/knit_counter.vvp

build/counter/knit_counter.v build/counter/knit_counter.json: rtl/knit_counter.sv flow/synth_counter.tcl
	mkdir -p build/counter
	yosys -q -l build/counter/synth.log -c flow/synth_counter.tcl

build/counter/knit_counter.spice: build/counter/knit_counter.json flow/counter_spice.py
	$(PY) flow/counter_spice.py build/counter/knit_counter.json $@

build/counter/knit_counter.vvp: rtl/knit_counter.sv
	mkdir -p build/counter
	iverilog -g2012 -o $@ $<

# the counter's Icarus benches (signoff's counter_tb and counter_reset); a run that fails or
# prints no result line stops make
COUNTER_BENCHES := counter-tb counter-reset
.PHONY: $(COUNTER_BENCHES)

$(COUNTER_BENCHES): counter-%: benches/counter_%.sv rtl/knit_counter.sv
	mkdir -p build/counter
	iverilog -g2012 -Wall -o build/counter/counter_$*.vvp $^
	set -o pipefail; vvp -n build/counter/counter_$*.vvp | tee build/counter/counter_$*.log
	[ "$$(grep -Ec '^[a-z_]+ = [0-9]+$$' build/counter/counter_$*.log)" -ge 2 ] || { echo "counter_$*: no result lines" >&2; exit 1; }

model: build/model/knit_core.osdi

# the model over 1 to 130 fC at each corner, parameters from the model bench
sweep: all
	$(PY) -m knit.sweep --jobs $(or $(JOBS),4)

# ToT jitter at typical from seeded transient noise against the enc bench's estimate, into
# doc/jitter/; the core's schematic, or EXTRACTED=1 for the drawn core after `make extract`
jitter:
	$(PY) -m knit.jitter $(if $(EXTRACTED),--extracted) --jobs $(or $(JOBS),3)

# ToT at 10 and 40 fC and the threshold at TRIM_TT against strip leakage at typical, LCOMP high
# and low, into doc/leakage/ and doc/figures/leakage.png; the drawn core once `make extract` has
# built it with the schematic's ports, else the schematic, or SCHEMATIC=1
leakcurve:
	$(PY) -m knit.leakcurve $(if $(SCHEMATIC),--schematic) --jobs $(or $(JOBS),3)

build/model/knit_core.osdi: model/knit_core.va
	mkdir -p build/model
	openvaf $< -o $@

.PHONY: counter-flow
counter-flow:
	bash flow/counter_flow.sh

layout: build/layout/knit_core.gds

# the kit's PCells run in KLayout's Python (PYTHON_EXE), the assembly in gdstk
build/layout/knit_core.gds: layout/knit_core.py layout/pcell.py
	rm -rf build/layout/pcells
	PYTHON_EXE=$${PYTHON_EXE:-python3} $(PY) layout/knit_core.py

demo: all
	@echo "codes for 6, 25 and 50 fC at typical (chain bench):"
	signoff sim signoff/knit.toml chain --corner tt

sim: all
	signoff sim signoff/knit.toml $(BENCH) --corner $(CORNER)

extract: layout
	signoff extract signoff/knit.toml knit_core

trim-nominal: all extract
	$(PY) -m knit.trim --nominal

pytest:
	$(PY) -m pytest -q tests

signoff: all
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

test: all pytest signoff

clean:
	rm -rf build
