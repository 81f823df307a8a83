# ------------------------------------------------------------------------------
# Makefile  build, test and sign-off targets
# ------------------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= python3
export TMPDIR := /tmp

.PHONY: monitor all netlist layout rules pictures curves test signoff check crossings clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
WHOLE   := signoff/rousemon.toml
SMALL   := $(filter-out $(WHOLE),$(CONFIGS))
LAYOUTS := $(patsubst layout/%.py,build/layout/%.gds,$(wildcard layout/rm_*.py))
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
MONITOR := build/monitor

# whole monitor at the typical corner, rail falling through 2.90 V and back
monitor: all
	@rm -rf $(MONITOR)
	signoff sim $(WHOLE) monitor --corner typ --out $(MONITOR)
	@grep '^sample ' $(MONITOR)/spec/monitor/typ/command.log
	$(PYTHON) doc/plots.py monitor $(MONITOR)/spec/monitor/typ/samples.txt $(MONITOR)/trip_typ.png typical
	@echo "trip sequence: $(MONITOR)/trip_typ.png"

all: netlist layout

# sequencer netlist
netlist: build/rm_seq.spice

build/rm_seq.spice: rtl/rm_seq.sv flow/synth.tcl flow/spice_netlist.py
	@mkdir -p build/seq
	yosys -q -l build/seq/synth.log -c flow/synth.tcl
	$(PYTHON) flow/spice_netlist.py build/seq/rm_seq.json $@

build/seq/rm_seq_gl.v: build/rm_seq.spice

# drawn blocks
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.py
	@mkdir -p build/layout
	$(KLAYOUT) -r $<

# LU.b and wide-line spacing of every drawn block, beside the kit's DRC
rules: layout
	@status=0; for gds in $(LAYOUTS); do \
	  echo "$$gds"; $(PYTHON) layout/rules.py $$gds || status=1; \
	done; exit $$status

# pictures of the drawn blocks for the datasheet, made by hand and committed
pictures: layout
	$(KLAYOUT) -r doc/layouts.py

# sequencer testbench, RTL and gate level
.PHONY: seq-tb seq-tb-gate seq-tb-both

seq-tb:
	@set -o pipefail; tb/run_tb.sh seq rtl | awk '{ print } /^(failures|unknowns) = / && $$3 != 0 { bad = 1 } END { exit bad }'

seq-tb-gate: build/seq/rm_seq_gl.v
	@set -o pipefail; tb/run_tb.sh seq gate | awk '{ print } /^(failures|unknowns) = / && $$3 != 0 { bad = 1 } END { exit bad }'

seq-tb-both: build/seq/rm_seq_gl.v
	@set -o pipefail; tb/run_tb.sh seq both | awk '{ print } /^(failures|unknowns) = / && $$3 != 0 { bad = 1 } END { exit bad }'

# behavioural model of the whole monitor, around the sequencer's RTL or gates
.PHONY: model-tb model-tb-gate

model-tb:
	@set -o pipefail; tb/run_tb.sh model rtl | awk '{ print } /^(failures|unknowns) = / && $$3 != 0 { bad = 1 } END { exit bad }'

model-tb-gate: build/seq/rm_seq_gl.v
	@set -o pipefail; tb/run_tb.sh model gate | awk '{ print } /^(failures|unknowns) = / && $$3 != 0 { bad = 1 } END { exit bad }'

# tests and sign-off
test: all
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# The drawn blocks' small configurations run side by side at the lowest priority
# beside the whole monitor's, which fills every core until its planted faults,
# so that their work waits for the cores that the faults leave idle. Their logs
# print when all are done, and any failure fails the target.
signoff: all
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(SMALL); do \
	  nice -n 19 signoff run $$config -j 2 > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run $(WHOLE) -j $$(nproc) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SMALL); do cat build/logs/$$(basename $$config .toml).log; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

check: test rules signoff

# datasheet curves, run by hand outside CI
curves: all
	@rm -rf build/curves
	signoff sim signoff/curves/curves.toml tempco overdrive fire -j $$(nproc) --out build/curves | tee build/curves.log
	$(PYTHON) doc/plots.py tempco build/curves/spec/tempco doc/tempco.png
	$(PYTHON) doc/plots.py overdrive build/curves/spec/overdrive doc/overdrive.png

# corner crossings, run by hand outside CI
crossings: all
	signoff sim signoff/crossings/crossings.toml offset decide hyst stress start --samples 0 \
	  -j $$(nproc) --out build/crossings | tee build/crossings.log

clean:
	rm -rf build
