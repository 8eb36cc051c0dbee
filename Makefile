# felrefwake build and sign-off

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := fast_low_supply slow_hot slow_low_passives fast_high_passives sf_typical fs_typical sf_slow fs_fast
CROSSING_BENCHES := wakeup sleep drift psrr supply_step core_loop buffer_loop ramp_fast ramp_slow trim core_start model
WAKEUP_RUN := build/signoff/felrefwake.sim.wakeup/spec/wakeup/tt
MODEL := build/model/felrefwake.osdi

.PHONY: all sizing gds model layout_plot wakeup plots test check record mismatch300 wakeup_mismatch crossings model_bias_halved noise en_levels short duty drawings compensation clean

all: sizing gds model

gds: build/gds/fw_core.gds

build/gds/fw_core.gds: layout/fw_core_layout.py layout/primitives.py spice/gen_fw_core.py
	$(PYTHON) layout/fw_core_layout.py

model: $(MODEL)

$(MODEL): model/felrefwake.va
	mkdir -p build/model
	openvaf model/felrefwake.va -o $@

layout_plot: build/gds/fw_core.gds
	mkdir -p doc/plots
	$(PYTHON) layout/plot_layout.py build/gds/fw_core.gds doc/plots/fw_core_layout.png

build/gmid/gmid.csv: design/gmid_tables.py
	$(PYTHON) design/gmid_tables.py --jobs $(JOBS)

sizing: build/gmid/gmid.csv
	$(PYTHON) design/sizing.py

# The wake-up needs no design tables, so a fresh clone runs it in seconds
wakeup: gds model
	$(SIGNOFF) sim signoff/felrefwake.toml wakeup --corner tt
	mkdir -p build/plots
	$(PYTHON) benches/plot_wakeup.py $(WAKEUP_RUN)/wakeup.dat build/plots/wakeup_tt.png --title "felrefwake wake-up, extracted core, tt 1.8 V 27 C"

# Ignore the verdict of signoff sim here, because it judges the tt-only supply_current row at
# every corner. The plot script still fails on any record that a run did not write.
plots: all
	-$(SIGNOFF) sim -j $(JOBS) signoff/felrefwake.toml wakeup drift psrr supply_step --corner tt,slow,fast --out build/plots/sim
	$(PYTHON) benches/plot_datasheet.py build/plots/sim/spec doc/plots

test: all
	$(PYTHON) -m pytest -q tests

check: test
	@for config in $(CONFIGS); do \
		echo "make: signoff run $$config"; \
		$(SIGNOFF) run -j $(JOBS) $$config || exit 1; \
	done

# Record both sign-off runs, with the centroid measurement's full log for the drawn core
record: all
	mkdir -p doc/runs
	{ echo "Sign-off run recorded by make record: signoff run -v signoff/felrefwake.toml, then each row's value at each corner"; \
	  $(SIGNOFF) run -v -j $(JOBS) signoff/felrefwake.toml; status=$$?; \
	  echo; cat build/signoff/felrefwake/spec/values.csv; exit $$status; } > doc/runs/signoff.txt
	{ echo "Sign-off run recorded by make record: signoff run -v signoff/fw_core.toml, then each row's value at each corner"; \
	  $(SIGNOFF) run -v -j $(JOBS) signoff/fw_core.toml; status=$$?; \
	  echo; cat build/signoff/fw_core/spec/values.csv; \
	  echo; echo "Log of the centroid measurement on the drawn core:"; cat build/signoff/fw_core/spec/centroid/tt/command.log; \
	  exit $$status; } > doc/runs/signoff_fw_core.txt

mismatch300: all
	mkdir -p doc/runs
	$(SIGNOFF) sim -j $(JOBS) signoff/felrefwake.toml mismatch --corner tt --samples 300 --out build/signoff/mismatch300 | tee doc/runs/mismatch_300.txt

# Record the wake-up over 20 mismatch samples at slow, at fast and at ff, 1.62 V, 125 C
wakeup_mismatch: gds model
	mkdir -p doc/runs
	{ echo "Wake-up over 20 mismatch samples, recorded by make wakeup_mismatch: signoff sim ... wakeup --samples 20"; \
	  echo "signoff sim judges every row at every corner it runs: supply_current binds at tt alone"; \
	  status=0; \
	  $(SIGNOFF) sim -j $(JOBS) signoff/felrefwake.toml wakeup --corner slow,fast --samples 20 --out build/wakeup_mismatch/corners || status=1; \
	  echo; \
	  $(SIGNOFF) sim -j $(JOBS) design/crossings.toml wakeup --corner fast_low_supply --samples 20 --out build/wakeup_mismatch/crossing || status=1; \
	  exit $$status; } | tee doc/runs/wakeup_mismatch.txt

# Run every crossing and skewed corner in turn, keeping misses in the record
crossings: gds model
	mkdir -p doc/runs
	{ echo "Corner crossings recorded by make crossings: signoff sim design/crossings.toml at each crossing corner"; \
	  echo "signoff sim judges every row at every corner it runs: supply_current binds at tt alone, and psrr_100khz and drift_typ are stretch rows"; \
	  status=0; \
	  for corner in $(CROSSINGS); do \
		echo; echo "crossing $$corner"; \
		$(SIGNOFF) sim -j $(JOBS) design/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 --out build/crossings/$$corner || status=1; \
	  done; exit $$status; } | tee doc/runs/crossings.txt

# Record the output noise at each sign-off corner, and plot the densities
noise: gds model
	mkdir -p doc/runs doc/plots
	{ echo "Output noise recorded by make noise: signoff sim design/characterise.toml noise --corner tt,slow,fast"; \
	  $(SIGNOFF) sim -j $(JOBS) design/characterise.toml noise --corner tt,slow,fast --out build/characterise/noise; } | tee doc/runs/noise.txt
	$(PYTHON) benches/plot_noise.py build/characterise/noise/spec doc/plots/noise.png

# Record the enable levels; en_low runs at 125 C from its rows
en_levels: gds model
	mkdir -p doc/runs
	{ echo "Enable levels recorded by make en_levels: signoff sim design/characterise.toml en_low en_high --corner tt,slow,fast"; \
	  $(SIGNOFF) sim -j $(JOBS) design/characterise.toml en_low en_high --corner tt,slow,fast --out build/characterise/en_levels; } | tee doc/runs/en_levels.txt

# Record the recovery of vref from a short to either supply
short: gds model
	mkdir -p doc/runs
	{ echo "Output short recorded by make short: signoff sim design/characterise.toml output_short --corner tt,slow,fast"; \
	  $(SIGNOFF) sim -j $(JOBS) design/characterise.toml output_short --corner tt,slow,fast --out build/characterise/short; } | tee doc/runs/short.txt

# Record the model's supply current against conversion rate, with the macro at 50 kHz
duty: gds model
	mkdir -p doc/runs doc/plots
	{ echo "Duty-cycled supply current recorded by make duty: signoff sim design/characterise.toml duty --corner tt,slow,fast"; \
	  $(SIGNOFF) sim -j $(JOBS) design/characterise.toml duty --corner tt,slow,fast --out build/characterise/duty; } | tee doc/runs/duty.txt
	$(PYTHON) benches/plot_duty.py build/characterise/duty/spec/duty doc/plots/duty.png

# Halve the bias current in a copy and check that the model follows the transistors
BIAS_HALVED := build/bias_halved
model_bias_halved: all
	rm -rf $(BIAS_HALVED) && mkdir -p $(BIAS_HALVED)/build doc/runs
	git ls-files -z | xargs -0 cp --parents -t $(BIAS_HALVED)
	cp -r build/gds build/model $(BIAS_HALVED)/build/
	cd $(BIAS_HALVED) && patch -p1 < tests/cases/bias_halved.patch
	{ echo "Model against transistors with the bias current halved, recorded by make model_bias_halved"; \
	  echo "design as it is:"; \
	  $(SIGNOFF) sim signoff/felrefwake.toml model --corner tt --out build/bias_halved_run/design || exit 1; \
	  echo; echo "bias current halved (tests/cases/bias_halved.patch):"; \
	  cd $(BIAS_HALVED) && $(SIGNOFF) sim signoff/felrefwake.toml model --corner tt --out ../bias_halved_run/halved; } | tee doc/runs/model_bias_halved.txt

# Compare the redrawn core with the first drawing, the last landed tree without trim, at tt
FIRST_DRAWING ?= 1cda927
DRAWING_BENCHES := wakeup drift mismatch
drawings: all
	rm -rf build/first_drawing && mkdir -p build/first_drawing doc/runs
	git archive $(FIRST_DRAWING) | tar -x -C build/first_drawing
	$(MAKE) -C build/first_drawing gds model
	{ echo "Redrawn core against the first drawing, recorded by make drawings at tt, mismatch over 30 samples"; \
	  echo; echo "first drawing, tree $(FIRST_DRAWING) (no trim, output tap vbg):"; \
	  cd build/first_drawing && $(SIGNOFF) sim -j $(JOBS) signoff/felrefwake.toml $(DRAWING_BENCHES) --corner tt --out ../drawings/first || exit 1; cd ../..; \
	  echo; echo "redrawn core, this tree (trim at code 32):"; \
	  $(SIGNOFF) sim -j $(JOBS) signoff/felrefwake.toml $(DRAWING_BENCHES) --corner tt --out build/drawings/redrawn || exit 1; \
	  echo; echo "this tree with fw_core as its schematic, for the share of the drawing itself:"; \
	  $(SIGNOFF) sim -j $(JOBS) signoff/felrefwake.toml $(DRAWING_BENCHES) --corner tt --schematic --out build/drawings/schematic; } | tee doc/runs/drawings.txt

# Compare both amplifiers' indirect compensation with the Miller design before it, the last landed
# tree without it, at the sign-off corners. The older tree gets the supply-step bench as it was written
# for the indirect compensation, before fw_bias gained its filtered enable port, and this tree's
# measurement script. The verdict of signoff sim is ignored, because it judges the tt-only
# supply_current row at every corner.
MILLER ?= 361c002
STEP_BENCH ?= ddf23ce
COMPENSATION_BENCHES := supply_step psrr core_loop buffer_loop wakeup
compensation: all
	rm -rf build/miller && mkdir -p build/miller doc/runs
	git archive $(MILLER) | tar -x -C build/miller
	cp benches/settling.py build/miller/benches/
	git show $(STEP_BENCH):benches/supply_step.sp > build/miller/benches/supply_step.sp
	cp signoff/felrefwake.toml build/miller/signoff/
	$(MAKE) -C build/miller gds model
	-{ echo "Indirect compensation against the Miller design, recorded by make compensation at tt, slow and fast"; \
	  echo; echo "Miller design, tree $(MILLER), with this tree's supply-step bench and configuration:"; \
	  cd build/miller && $(SIGNOFF) sim -j $(JOBS) signoff/felrefwake.toml $(COMPENSATION_BENCHES) --corner tt,slow,fast --out ../compensation/miller; cd ../..; \
	  echo; echo "indirect compensation, this tree:"; \
	  $(SIGNOFF) sim -j $(JOBS) signoff/felrefwake.toml $(COMPENSATION_BENCHES) --corner tt,slow,fast --out build/compensation/indirect; } | tee doc/runs/compensation.txt

clean:
	rm -rf build
