# humtia: benches, measurement tests and sign-off

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CHANNEL_BENCHES := function ac noise tia_loop out_loop startup bias wakeup supply thd step range_change
CORNER ?= tt
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
PYTHON ?= python3
JOBS ?= 3

CROSSING_CORNERS := ff_hot_low ss_passives_low ff_passives_high
CROSSING_BENCHES := bias tia_block out_block function ac noise tia_loop out_loop startup wakeup supply thd step range_change
CROSSING_RANGE_BENCHES := function ac noise tia_loop out_loop supply thd wakeup step
BLOCKS := bias tia_opamp tia_feedback out_amp
GDS := $(BLOCKS:%=build/gds/%.gds)
MACRO := build/gds/humtia.gds
LEF := build/lef/humtia.lef
OSDI := build/humtia.osdi
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all tools run sim test pytest pending signoff straps crossings model-records sweeps ranges range-ratio plots clean

all: tools $(GDS) $(MACRO) $(LEF) $(OSDI)

# the drawn blocks, each written from its script, and the macro that places them
build/gds/%.gds: layout/%.py layout/shapes.py
	@mkdir -p $(dir $@)
	$(PYTHON) layout/$*.py $@

$(MACRO): $(GDS)

# the macro's LEF, written by Magic from its GDS
$(LEF): $(MACRO) layout/humtia_lef.tcl
	@mkdir -p $(dir $@)
	rm -f $@
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/humtia_lef.tcl > magic.log 2>&1 || \
	  { cat magic.log >&2; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@, see $(dir $@)magic.log" >&2; exit 1; }

# the channel's model, compiled from source
$(OSDI): model/humtia.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

tools:
	@for tool in ngspice openvaf magic signoff $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@$(PYTHON) -c "import numpy, scipy, klayout.db" || { echo "numpy, scipy and klayout are needed" >&2; exit 1; }

# the channel at one corner, as many benches at a time as there are cores,
# printed in order
# --samples 0 leaves out the mismatch samples, which signoff sim would
# otherwise run for every bench that a mismatch row reads.
run: all
	@mkdir -p build/run
	@for bench in $(CHANNEL_BENCHES); do echo $$bench; done | \
	xargs -P $$(nproc) -I {} sh -c 'signoff sim signoff/humtia.toml {} --corner $(CORNER) --samples 0 -j 1 \
	  --out build/run/{} > build/run/{}.txt 2>&1; echo $$? > build/run/{}.status'; \
	status=0; for bench in $(CHANNEL_BENCHES); do \
	  grep -v '^Not a sign-off' build/run/$$bench.txt; \
	  [ "$$(cat build/run/$$bench.status)" = 0 ] || { echo "$$bench: failed" >&2; status=1; }; \
	done; exit $$status

# one bench while designing: make sim BENCH=ac CORNER=ss_cold
sim: all
	signoff sim signoff/humtia.toml $(BENCH) --corner $(CORNER)

test: all pytest pending signoff

pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi

signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

# the capacitance that the macro's straps add to each net between the
# blocks, from the extraction of the macro and of each block, for the wire
# loads of humtia_open
straps: all
	@mkdir -p build/straps
	@{ date -u; git rev-parse --short HEAD; git status --short; } > build/straps/tree.txt
	@for block in $(BLOCKS); do signoff extract signoff/$$block.toml $$block > build/straps/$$block.txt 2>&1 || \
	  { cat build/straps/$$block.txt >&2; exit 1; }; done
	@signoff extract signoff/macro.toml humtia > build/straps/humtia.txt 2>&1 || { cat build/straps/humtia.txt >&2; exit 1; }
	$(PYTHON) -m measure.straps build/extracted/humtia.spice build/extracted | tee build/straps/straps.md

# once, outside CI: block benches and channel rows at the crossing corners,
# and every channel bench that takes a range in ranges 1 and 2 too, JOBS
# runs at a time
# --samples 0 leaves out the mismatch rows, which belong at tt and would
# otherwise run 8 samples at each crossing corner. In ranges 1 and 2
# signoff sim also judges the locked range-0 rows that read the same
# figures (the transimpedance row reads ac.zt_dbohm in every range), so the
# exit codes are only listed and doc/crossing_tables.py reads every figure
# against its row.
crossings: all
	@mkdir -p build/crossings
	@{ date -u; git rev-parse --short HEAD; git status --short; } > build/crossings/tree.txt
	@{ for corner in $(CROSSING_CORNERS); do \
	    for bench in $(CROSSING_BENCHES); do echo $$bench $$corner 0; done; \
	    for range in 1 2; do for bench in $(CROSSING_RANGE_BENCHES); do echo $$bench $$corner $$range; done; done; \
	  done; } | \
	xargs -P $(JOBS) -L 1 sh -c 'bench=$$0 corner=$$1 range=$$2; at=; \
	  [ "$$range" = 0 ] || at="--at range=$$range"; \
	  out=build/crossings/$$corner/range$$range/$$bench; rm -rf $$out $$out.txt; mkdir -p $$(dirname $$out); \
	  signoff sim bench/crossings.toml $$bench --corner $$corner $$at --samples 0 -j 1 --out $$out > $$out.txt 2>&1; \
	  echo "$$bench $$corner range $$range: exit $$?"'; \
	date -u >> build/crossings/tree.txt; \
	$(PYTHON) doc/crossing_tables.py build/crossings > build/crossings/tables.md && cat build/crossings/tables.md

# once, outside CI: the model at every corner in every range, with its long
# records, three runs at a time (JOBS=1 for one, to read its processor time)
# A run fails the target when the model bench's command fails; the others go
# on. signoff sim judges model_wakeup in every range it is given, and the
# bench prints its figure in range 0 alone, so runs of ranges 1 and 2 exit 1
# with that row unmeasured. model.tables then checks every figure it needs.
model-records: all
	@mkdir -p build/records/model
	@{ date -u; git rev-parse --short HEAD; git status --short; } > build/records/model/tree.txt
	@{ for range in 0 1 2; do for corner in $(CORNERS); do echo $$corner $$range; done; done; } | \
	xargs -P $(JOBS) -L 1 sh -c 'corner=$$0 range=$$1; out=build/records/model/range$$range/$$corner; \
	  rm -rf $$out $$out.txt; mkdir -p build/records/model/range$$range; \
	  signoff sim signoff/humtia.toml model --corner $$corner --at range=$$range --samples 0 -j 1 \
	    --out $$out > $$out.txt 2>&1; \
	  code=$$?; echo "model $$corner range $$range: exit $$code"; \
	  ! grep -q "the command of bench model exited" $$out.txt'; \
	status=$$?; date -u >> build/records/model/tree.txt; \
	$(PYTHON) -m model.tables build/records/model $(CORNERS) > build/records/model.md || status=1; \
	[ $$status -eq 0 ] || { echo "model-records: a run failed, see build/records/model/*/*.txt" >&2; exit 1; }

# once, outside CI: the model records above, THD against level, the overload
# step, and the wake-up and power-on waveforms, three runs at a time
# A failed run is listed at the end and fails the target, the others go on.
sweeps: model-records
	@mkdir -p build/records
	@{ date -u; git rev-parse --short HEAD; git status --short; } > build/records/tree.txt
	@{ for corner in $(CORNERS); do echo thd_level $$corner --at vdd=1.62; done; \
	  for corner in $(CORNERS); do echo step $$corner; done; \
	  for corner in tt ss_cold ff_hot; do echo wakeup $$corner; echo startup $$corner; done; } | \
	xargs -P 3 -L 1 sh -c 'bench=$$0 corner=$$1; shift; out=build/records/$$bench/$$corner; \
	  rm -rf $$out $$out.txt; mkdir -p build/records/$$bench; \
	  signoff sim signoff/humtia.toml $$bench --corner $$corner "$$@" --samples 0 -j 1 --out $$out > $$out.txt 2>&1; \
	  code=$$?; echo "$$bench $$corner: exit $$code"; [ $$code -eq 0 ] || exit 1'; \
	status=$$?; date -u >> build/records/tree.txt; \
	[ $$status -eq 0 ] || { echo "sweeps: a run failed, see build/records/*/*.txt" >&2; exit 1; }

# once, outside CI: ranges 1 and 2 at every corner, the wake-up with 0.3 of
# full scale and the steps to full scale and to overload both ways, and the
# TIA loop and the power-down hold at 25 uA at the invalid code 10, three
# runs at a time, after range-ratio
# A failed run is listed at the end and fails the target, the others go on.
ranges: all range-ratio
	@mkdir -p build/ranges
	@{ date -u; git rev-parse --short HEAD; git status --short; } > build/ranges/tree.txt
	@{ for range in 1 2; do for corner in $(CORNERS); do \
	    echo wakeup $$corner $$range; echo step $$corner $$range; done; done; \
	  for corner in $(CORNERS); do echo tia_loop_code10 $$corner; echo function $$corner code10; done; } | \
	xargs -P 3 -L 1 sh -c 'bench=$$0 corner=$$1 range=$$2; \
	  case "$$range" in \
	    code10) tag=$$bench-code10; at="--at range=2 --at code=2";; \
	    "") tag=$$bench; at=;; \
	    *) tag=$$bench-range$$range; at="--at range=$$range";; \
	  esac; \
	  out=build/ranges/$$tag/$$corner; rm -rf $$out $$out.txt; mkdir -p build/ranges/$$tag; \
	  signoff sim signoff/humtia.toml $$bench --corner $$corner $$at --samples 0 -j 1 --out $$out > $$out.txt 2>&1; \
	  code=$$?; echo "$$tag $$corner: exit $$code"; [ $$code -eq 0 ] || exit 1'; \
	status=$$?; date -u >> build/ranges/tree.txt; \
	grep -h -E '^(wakeup|step|tia_loop_code10|function) ' build/ranges/*/*.txt | sort > build/ranges/figures.txt; \
	cat build/ranges/figures.txt; \
	[ $$status -eq 0 ] || { echo "ranges: a run failed, see build/ranges/*/*.txt" >&2; exit 1; }

# the transimpedance of every range at every corner and over the same 8
# mismatch samples, and the ratios between adjacent ranges, three runs at a
# time
# The mismatch run of each range draws sample k from seed k, so sample k is
# the same draw in every range and its ratios can be taken. signoff sim
# exits 1 in ranges 1 and 2, because range 0's transimpedance row (117 to
# 123 dBOhm) reads the same figure there, so its exit status is only listed
# and measure.ratio fails on any run that printed no transimpedance.
range-ratio: all
	@mkdir -p build/ranges
	@{ date -u; git rev-parse --short HEAD; git status --short; } > build/ranges/ratio-tree.txt
	@{ for range in 0 1 2; do echo $$range mismatch tt 8; done; \
	  for range in 0 1 2; do for corner in $(CORNERS); do echo $$range $$corner $$corner 0; done; done; } | \
	xargs -P 3 -L 1 sh -c 'range=$$0 tag=$$1 corner=$$2 samples=$$3; \
	  out=build/ranges/ac-range$$range/$$tag; rm -rf $$out $$out.txt; mkdir -p build/ranges/ac-range$$range; \
	  signoff sim signoff/humtia.toml ac --corner $$corner --at range=$$range --samples $$samples -j 1 \
	    --out $$out > $$out.txt 2>&1; \
	  echo "ac-range$$range $$tag: exit $$?"'; \
	date -u >> build/ranges/ratio-tree.txt; \
	$(PYTHON) -m measure.ratio build/ranges > build/ranges/ratio.md || \
	  { echo "range-ratio: a run failed, see build/ranges/ac-range*/*.txt" >&2; exit 1; }; \
	cat build/ranges/ratio.md

# the curves of doc/datasheet.md, from the runs of sweeps
plots: $(GDS) $(MACRO)
	for block in $(BLOCKS) humtia; do $(PYTHON) doc/plots/layout.py build/gds/$$block.gds doc/plots/$${block}_layout.png; done
	$(PYTHON) doc/plots/thd.py
	$(PYTHON) doc/plots/transients.py
	$(PYTHON) doc/plots/response.py

clean:
	rm -rf build
