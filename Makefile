# etfuse: build, benches and sign-off
SIGNOFF ?= signoff
CONFIG := signoff/etfuse.toml
CORNERS := typ slow_cold fast_hot
PYTHON ?= python3
# every ngspice run, signoff's decks included: d_cosim compares each new controller output with
# event storage that it never initialises, and glibc then fills fresh and freed memory with a
# pattern that is no output value (etfuse/spice.py, design notes)
export MALLOC_PERTURB_ := 85
# blocks drawn by layout/CELL.tcl, each with its own signoff/CELL.toml
DRAWN := core bias front

.PHONY: all build typ corners mc test logic logic64 flow layout core centroid wires check clean

all: build

build: build/cosim/etfuse_cosim.so build/cosim/etfuse64_cosim.so build/gates/etfuse_ctrl_gates.spice

build/cosim/etfuse_cosim.so: rtl/etfuse_ctrl.sv rtl/etfuse_cosim.v rtl/build_cosim.sh
	bash rtl/build_cosim.sh

build/cosim/etfuse64_cosim.so: rtl/etfuse64_ctrl.sv rtl/etfuse64_cosim.v rtl/build_cosim.sh
	bash rtl/build_cosim.sh etfuse64

# the controller as kit cells, whose leakage the power-down bench adds
build/gates/etfuse_ctrl_gates.spice: rtl/etfuse_ctrl.sv rtl/build_gates.sh etfuse/gates.py
	bash rtl/build_gates.sh

# whole read path at typical: power-up, reset, calibration and eight reads
typ: build layout
	$(SIGNOFF) sim $(CONFIG) read --corner typ
	@$(PYTHON) -m etfuse.report build/signoff/etfuse.sim.read/spec/read/typ/read/ngspice.log

corners: build layout
	@for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) read --corner $$corner || exit 1; \
	  $(PYTHON) -m etfuse.report build/signoff/etfuse.sim.read/spec/read/$$corner/read/ngspice.log || exit 1; \
	done

# 20 fixed-seed mismatch runs of the short calibrate-and-read bench at each corner
mc: build layout
	@for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) mc --corner $$corner --samples 20 || exit 1; \
	done

# the power-down test reads the controller's gate netlist
test: build layout
	$(PYTHON) -m pytest -q tests

# controllers: self-checking bench, reset test, etfuse's cosim smoke deck and the stock flow
# Both scripts print their failure counts and leave the verdict to sign-off, so
# the counts are read here.
define controller_checks
	@out=$$(bash tb/logic_bench.sh $(1)) || exit 1; echo "$$out"; \
	  echo "$$out" | grep -qx 'failures = 0' || { echo "$@: the controller's bench has failures" >&2; exit 1; }
	@out=$$(bash tb/reset_test.sh $(1)) || exit 1; echo "$$out"; \
	  echo "$$out" | grep -qx 'unknown_outputs = 0' || { echo "$@: the reset test found unknown outputs" >&2; exit 1; }
endef

logic:
	$(call controller_checks,etfuse_ctrl)
	bash tb/cosim_smoke.sh
	bash flow/run.sh etfuse_ctrl

logic64:
	$(call controller_checks,etfuse64_ctrl)
	bash flow/run.sh etfuse64_ctrl

# controller through the stock OpenROAD flow: slacks, route violations, power
flow:
	bash flow/run.sh etfuse_ctrl

# drawn sense core: Magic layout, its own sign-off, then the read path at typical
# the benches simulate the extraction with its shorted dummies dropped and wide fingers merged
layout:
	bash layout/draw.sh $(DRAWN)
	bash layout/simnet.sh $(DRAWN)

core: layout build
	$(SIGNOFF) run signoff/core.toml
	$(SIGNOFF) sim $(CONFIG) read --corner typ

# pair, load and DAC bits of the drawn core about their array centres, from a flat extraction
centroid: layout
	@for cell in $(DRAWN); do $(PYTHON) -m etfuse.centroid --cell $$cell || exit 1; done

# wire resistance of the drawn read paths, from the GDS: front end's fuse paths against the Rcal
# path, and the bias units' source drops
wires: layout
	$(PYTHON) -m etfuse.wires --cell front
	$(PYTHON) -m etfuse.wires --cell bias

# everything CI runs: build, tests, the cosim smoke deck, every configuration in signoff/, and the open items
# The configurations run side by side, each into its own log, which is printed whole in a fixed order.
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# etfuse64's array and verify runs are the longest of the check, so etfuse64 starts first and the
# others run under nice 5. While etfuse64 keeps the 8 cores busy, a yielding run gets about a fifth
# to a quarter of a core, which still ends the longest of them (a trip sample, up to 133 s of CPU)
# in about 12 minutes, well inside its 30-minute time-out.
FIRST = signoff/etfuse64.toml
YIELDING = $(filter-out $(FIRST),$(CONFIGS))

check: build layout test centroid wires
	@status=0; mkdir -p build/logs; \
	echo "== tb/cosim_smoke.sh"; bash tb/cosim_smoke.sh || status=1; \
	$(PYTHON) doc/cpu_sampler.py build/logs/ngspice_cpu.tsv & sampler=$$!; \
	pids=""; \
	for config in $(FIRST) $(YIELDING); do \
	  name=$$(basename $$config .toml); \
	  priority=""; [ $$config = $(FIRST) ] || priority="nice -n 5"; \
	  MAKEFLAGS= MFLAGS= $$priority $(SIGNOFF) run $$config > build/logs/$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	for entry in $$pids; do \
	  wait $${entry%%:*} || { echo "check: signoff run of $${entry#*:} failed" >&2; status=1; }; \
	done; \
	kill -TERM $$sampler; wait $$sampler || { echo "check: the CPU sampler failed" >&2; status=1; }; \
	for config in $(FIRST) $(YIELDING); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/$$name.log; \
	done; \
	echo "== doc/cpu_table.py"; \
	$(PYTHON) doc/cpu_table.py --cpu build/logs/ngspice_cpu.tsv \
	  $(patsubst signoff/%.toml,build/signoff/%,$(FIRST) $(YIELDING)) || status=1; \
	echo "== doc/layout_plot.py"; $${PYTHON_EXE:-python3} doc/layout_plot.py --out build/plots || status=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
