# humtia: benches, measurement tests and sign-off

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CHANNEL_BENCHES := function ac noise tia_loop out_loop startup bias wakeup supply thd
CORNER ?= tt
PYTHON ?= python3

.PHONY: all tools run sim test pytest pending signoff clean

all: tools

tools:
	@for tool in ngspice signoff $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@$(PYTHON) -c "import numpy, scipy" || { echo "numpy and scipy are needed" >&2; exit 1; }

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

clean:
	rm -rf build
