# felrefwake build and sign-off

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
WAKEUP_RUN := build/signoff/felrefwake.sim.wakeup/spec/wakeup/tt

.PHONY: all sizing wakeup plots test check record mismatch300 crossings clean

all: sizing

build/gmid/gmid.csv: design/gmid_tables.py
	$(PYTHON) design/gmid_tables.py --jobs $(JOBS)

sizing: build/gmid/gmid.csv
	$(PYTHON) design/sizing.py

wakeup: all
	$(SIGNOFF) sim signoff/felrefwake.toml wakeup --corner tt
	$(PYTHON) benches/plot_wakeup.py $(WAKEUP_RUN)/wakeup.dat build/plots/wakeup_tt.png --title "felrefwake wake-up, schematic, tt 1.8 V 27 C"

plots: all
	$(SIGNOFF) sim -j $(JOBS) signoff/felrefwake.toml wakeup drift psrr --corner tt,slow,fast --out build/plots/sim
	$(PYTHON) benches/plot_datasheet.py build/plots/sim/spec doc/plots

test: all
	$(PYTHON) -m pytest -q tests

check: test
	@for config in $(CONFIGS); do \
		echo "make: signoff run $$config"; \
		$(SIGNOFF) run -j $(JOBS) $$config || exit 1; \
	done

record: all
	mkdir -p doc/runs
	{ echo "Sign-off run recorded by make record: signoff run -v signoff/felrefwake.toml, then each row's value at each corner"; \
	  $(SIGNOFF) run -v -j $(JOBS) signoff/felrefwake.toml; status=$$?; \
	  echo; cat build/signoff/felrefwake/spec/values.csv; exit $$status; } > doc/runs/signoff.txt

mismatch300: all
	mkdir -p doc/runs
	$(SIGNOFF) sim -j $(JOBS) signoff/felrefwake.toml mismatch --corner tt --samples 300 --out build/signoff/mismatch300 | tee doc/runs/mismatch_300.txt

crossings:
	$(PYTHON) design/crossings.py --record doc/runs/crossings.txt

clean:
	rm -rf build
