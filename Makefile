# AALIC build and check

PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIG := signoff/aalic.toml
CROSSINGS := slow_cold,fast_hot_low,ff_passives_high,ss_passives_low
CORE_CONFIG := signoff/vco_core.toml

.PHONY: setup typical layout extract plot test signoff check tail-sweep tail-split gate-check tank-loss crossings bands-mismatch flow clean

setup:
	@command -v ngspice >/dev/null || (apt-get update && apt-get install -y ngspice)
	@command -v signoff >/dev/null || (echo "signoff is not installed: it is required for sign-off" && exit 1)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

layout: build/gds/vco_core.gds

build/gds/vco_core.gds: layout/vco_core.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/vco_core.py $@

# The extracted core lists every finger as its own device, which made each whole-circuit
# run several times slower, so the benches simulate it with parallel fingers merged.
extract: build/merged/vco_core.spice

build/merged/vco_core.spice: build/gds/vco_core.gds circuits/vco_core.spice aalic/fingers.py
	signoff extract layout/extract.toml vco_core
	mkdir -p build/merged
	$(PYTHON) aalic/fingers.py build/extracted/vco_core.spice $@

plot: layout
	$(PYTHON_EXE) layout/plot.py build/gds/vco_core.gds doc/vco_core_layout.png

typical: extract
	signoff sim $(CONFIG) lo --corner tt
	signoff sim $(CONFIG) startup --corner tt --samples 0
	signoff sim $(CONFIG) bias --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff: extract
	mkdir -p build
	signoff run $(CORE_CONFIG) 2>&1 | tee build/signoff_core.log
	@tail -n 1 build/signoff_core.log | grep -q "SIGNOFF \(PASS\|OPEN\)"
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -q "SIGNOFF \(PASS\|OPEN\)"

check: extract test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

tail-sweep:
	PYTHONPATH=. $(PYTHON) benches/tail_sweep.py

tail-split:
	PYTHONPATH=. $(PYTHON) benches/tail_split.py tt

gate-check:
	PYTHONPATH=. $(PYTHON) benches/gate_check.py

tank-loss:
	PYTHONPATH=. $(PYTHON) benches/tank_loss.py

crossings: SHELL := /bin/bash
crossings: extract
	mkdir -p build/crossings
	set -o pipefail; start=$$(date +%s); \
	signoff sim benches/crossings.toml bias startup lo --corner $(CROSSINGS) --samples 0 -j 2 \
		--out build/crossings/runs 2>&1 | tee build/crossings/signoff.log; \
	status=$$?; \
	grep -HE '^[a-z0-9_]+ += ' build/crossings/runs/spec/*/*/run.log | sed 's|build/crossings/runs/spec/||; s|/run.log:| |' > build/crossings/figures.txt; \
	echo "crossings: finished in $$(( $$(date +%s) - start )) s, figures in build/crossings/figures.txt"; \
	exit $$status

# Each sample runs the bands bench with two simulators, so signoff runs one sample at a time.
bands-mismatch: SHELL := /bin/bash
bands-mismatch: extract
	mkdir -p build/bands_mismatch
	set -o pipefail; start=$$(date +%s); \
	signoff sim benches/bands_mismatch.toml bands --corner tt --samples 10 -j 1 \
		--out build/bands_mismatch/runs 2>&1 | tee build/bands_mismatch/signoff.log; \
	status=$$?; \
	for sample in $$(seq 1 10); do \
		log=build/bands_mismatch/runs/spec/bands/tt_sample_$$sample/command.log; \
		cover=$$(sed -n 's/^cover_vtune_v = //p' $$log 2>/dev/null); \
		overlap=$$(sed -n 's/^overlap_pct = //p' $$log 2>/dev/null); \
		echo "sample $$sample (seed $$sample): cover_vtune_v = $${cover:-none} V, overlap_pct = $${overlap:-none} %"; \
	done | tee build/bands_mismatch/samples.txt; \
	echo "bands-mismatch: finished in $$(( $$(date +%s) - start )) s"; \
	exit $$status

# Set BAND_SEARCH_RTL to run the flow on another copy of the logic
flow:
	$(PYTHON) flow/run.py

clean:
	rm -rf build spec
