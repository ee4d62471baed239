# humtia: benches, measurement tests and sign-off

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CHANNEL_BENCHES := function ac noise tia_loop out_loop startup bias wakeup supply thd
CORNER ?= tt
PYTHON ?= python3

CROSSING_CORNERS := ff_hot_low ss_passives_low ff_passives_high
CROSSING_BENCHES := bias tia_block out_block function ac noise tia_loop out_loop startup wakeup supply thd step
GDS := build/gds/out_amp.gds

.PHONY: all tools run sim test pytest pending signoff crossings plots clean

all: tools $(GDS)

# the drawn core, written from its script
build/gds/%.gds: layout/%.py
	@mkdir -p $(dir $@)
	$(PYTHON) layout/$*.py $@

tools:
	@for tool in ngspice signoff $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@$(PYTHON) -c "import numpy, scipy, klayout.db" || { echo "numpy, scipy and klayout are needed" >&2; exit 1; }

# the channel at one corner, bench by bench
run: all
	@for bench in $(CHANNEL_BENCHES); do \
	  signoff sim signoff/humtia.toml $$bench --corner $(CORNER) | grep -v '^Not a sign-off' || exit 1; \
	done

# one bench while designing: make sim BENCH=ac CORNER=ss_cold
sim: all
	signoff sim signoff/humtia.toml $(BENCH) --corner $(CORNER)

test: all pytest pending signoff

pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

# once, outside CI: block benches and channel rows at the crossing corners,
# the three corners side by side
# --samples 0 leaves out the mismatch rows, which belong at tt and would
# otherwise run 8 samples on every core at each crossing corner.
crossings: all
	@mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim bench/crossings.toml $$bench --corner $$corner --samples 0 -j 1 \
	      --out build/crossings/$$corner/$$bench > build/crossings/$$corner-$$bench.txt 2>&1; \
	    echo "$$corner $$bench: exit $$?"; \
	  done & \
	done; wait

plots: $(GDS)
	$(PYTHON) doc/plots/out_amp_layout.py $(GDS) doc/plots/out_amp_layout.png

clean:
	rm -rf build
