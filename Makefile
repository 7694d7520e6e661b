CONFIG := signoff/renda.toml
CORNER ?= tt
BENCHES := startup clocks bootswitch comparator ota_ac settle offset noise int1_step cal_cm modulator

.PHONY: all test $(BENCHES)

# The whole modulator at the typical corner: densities, swings and power for each input
all: modulator

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# What CI runs: every configuration in signoff/, then the measurement tests
test:
	@status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; \
	python3 -m pytest -q tests || status=1; \
	echo "OPEN ITEMS (signoff/pending)"; \
	cat signoff/pending; \
	exit $$status
