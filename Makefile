CONFIG := signoff/renda.toml
CORNER ?= tt
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),/opt/eda/bin/python3)
EXTRACTED := build/extracted/ota_merged.spice build/extracted/integrator1_merged.spice
BENCHES := startup clocks bootswitch comparator ota_ac ota_start settle offset noise int1_step cal_cm modulator model logic flow

.PHONY: all test $(BENCHES)

# The whole modulator at the typical corner: densities, swings and power for each input
all: modulator

$(BENCHES): $(EXTRACTED)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# What CI runs: the layout and its extracted netlists, every configuration in signoff/, then the tests.
# The configurations run side by side, so that the drawn cells' own runs overlap the long modulator
# runs, and each one's output is printed whole once all have finished.
test: extracted
	@status=0; pids=; mkdir -p build/test; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config > build/test/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  cat build/test/$$(basename $$config .toml).log; \
	done; \
	python3 -m pytest -q tests || status=1; \
	echo "OPEN ITEMS (signoff/pending)"; \
	cat signoff/pending; \
	exit $$status

# Each block's shortest bench at the crossings of supply, temperature and passives, outside CI
.PHONY: crossings
crossings:
	@status=0; \
	for run in \
	  "ota_ac ss_cold,ff_hot_low,ff_cold_high,ss_bcs_hot_low,ff_wcs_hot_low" \
	  "int1_step ss_cold,ff_hot_low,ff_cold_high,ss_bcs_hot_low,ff_wcs_hot_low" \
	  "comparator ss_cold,ff_hot_low,ff_cold_high,ss_bcs_cold_low,ff_wcs_cold_low" \
	  "clocks ss_cold,ff_hot_low,ff_cold_high,ss_bcs_cold_high,ff_wcs_cold_high" \
	  "startup ss_cold,ff_hot_low,ff_cold_high,ss_bcs_cold_low,ff_wcs_cold_low" \
	  "bootswitch ss_cold,ff_hot_low,ff_cold_high,ss_bcs_cold_low,ff_wcs_hot_high"; do \
	  set -- $$run; \
	  signoff sim signoff/crossings/crossings.toml $$1 --corner $$2 -j 2 || status=1; \
	done; \
	exit $$status

# The model's sweeps over offsets at vind = -0.5 V and over DC input, at the typical corner, outside CI
.PHONY: sweeps
sweeps:
	signoff sim signoff/outside/outside.toml sweeps --corner $(CORNER)

# The whole modulator powered up from 0 V at ss_cold with RST and CAL from the RTL, outside CI
.PHONY: powerup
powerup:
	signoff sim signoff/outside/outside.toml powerup --corner ss_cold

# Datasheet curves from the last run of make test; needs matplotlib
.PHONY: datasheet
datasheet:
	python3 doc/plots.py --run "$(RUN)"

# Drawn cells, written to build/layout. The script draws both cells in one run, from their schematics.
.PHONY: layout extracted
layout:
	$(LAYOUT_PYTHON) layout/renda.py

build/layout/ota.gds build/layout/integrator1.gds &: layout/renda.py renda/netlist.py circuits/ota.spice circuits/integrator1.spice circuits/bootswitch.spice
	$(LAYOUT_PYTHON) layout/renda.py

# Their extracted netlists, with parallel fingers merged for the benches of signoff/renda.toml, and
# the wiring report of the first integrator. A missed wiring budget is printed and does not stop
# the build, because signoff/pending carries it; a report that cannot be made does.
extracted: $(EXTRACTED)
	python3 -m renda.wiring --layout build/layout build/extracted/integrator1.spice build/extracted/ota.spice

# Magic's own netlists stay beside the merged ones, because signoff compares the two.
.SECONDARY: build/extracted/ota.spice build/extracted/integrator1.spice

build/extracted/%.spice: build/layout/%.gds
	signoff extract signoff/$*.toml $*

build/extracted/%_merged.spice: build/extracted/%.spice renda/fingers.py
	python3 -m renda.fingers $< $@
