PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all logic reset_test flow layout model noise test pytest signoff run crossings drift clean

all: logic layout model noise

logic: build/logic/savwake_logic.vvp

# LOGIC_SOURCES can name another copy of the logic, to see the reset test or the bench fail
LOGIC_SOURCES ?= logic/savwake_sync.sv logic/savwake_calibration.sv logic/savwake_correlator.sv logic/savwake_sar.sv logic/savwake_logic.sv

build/logic/savwake_logic.vvp: $(LOGIC_SOURCES) logic/savwake_logic_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s savwake_logic_cosim $^

reset_test:
	mkdir -p build/logic
	iverilog -g2012 -Wall -o build/logic/savwake_logic_reset.vvp -s savwake_logic_reset_tb \
		$(LOGIC_SOURCES) logic/savwake_logic_reset_tb.sv
	vvp -n build/logic/savwake_logic_reset.vvp

flow:
	logic/flow.sh

model: build/model/savwake.osdi

build/model/savwake.osdi: model/savwake.va model/vga_law.vams
	mkdir -p $(dir $@)
	openvaf $< -o $@

noise: build/bench/noise_sequence.osdi

build/bench/noise_sequence.osdi: benches/noise_sequence.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

layout: build/layout/lna.gds build/layout/cbamp.gds

build/layout/lna.gds build/layout/cbamp.gds &: layout/draw.py
	$(PYTHON) layout/draw.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff: logic layout model noise
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config > build/signoff.$$(basename $$config .toml).log 2>&1; code=$$?; \
		cat build/signoff.$$(basename $$config .toml).log; \
		tail -n 1 build/signoff.$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
		[ $$code -eq 0 ] || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

test: logic layout model noise pytest signoff

run: logic noise
	signoff sim signoff/savwake.toml ook --corner tt
	$(PYTHON) -m measure.plot_ook build/signoff/savwake.sim.ook/spec/ook/tt/ook.txt build/ook_tt.png

# crossings of the ranges, run outside CI and recorded in doc/crossings.rst
crossings: logic layout noise
	mkdir -p build
	signoff run signoff/crossings/crossings.toml > build/crossings.log 2>&1; code=$$?; \
	cat build/crossings.log; cp build/signoff/crossings/spec/table.md build/crossings_table.md; exit $$code

# levels trimmed once at 27 C and 1.8 V against the on-chip levels, outside CI
drift: logic layout model noise
	$(PYTHON) tools/drift.py

clean:
	rm -rf build
