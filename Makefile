# ------------------------------------------------------------------
# Makefile  set-up, lane run and tests of asabaudlink
# ------------------------------------------------------------------
PYTHON_BASE ?= /usr/bin/python3
VENV        := build/venv
PY          := $(VENV)/bin/python
CONFIG      := signoff/asabaudlink.toml
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER      ?= tt

# One worker budget: every simulator run of every bench, configuration and fault copy
# takes a slot of benches/workers.py, and there are as many slots as cores.
WORKERS     ?= $(shell nproc)
export ASABAUDLINK_WORKERS := $(WORKERS)
# and one thread each: numpy's BLAS would otherwise start a thread a core in every bench
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

.PHONY: all setup layout layout-png lane logic-parameters ber-seeds flow test pytest signoff pending cpu-table char crossed frontend-fit plots clean

all: test

# ------------------------------------------------------------------ environment
setup: $(VENV)/.stamp

$(VENV)/.stamp: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------ drawn clock path
# The GDS is generated, never committed; both configurations read it.
layout: setup
	$(PY) layout/clock_path.py --out build/gds

# pictures of the drawn blocks for the datasheet, committed
layout-png: setup
	$(PY) layout/clock_path.py --out build/gds --png doc

# ------------------------------------------------------------------ lane at one corner
lane: setup layout
	@echo "lane at $(CORNER): block simulations and training on the model take 5 to 10 minutes on $(WORKERS) cores,"
	@echo "then the transistor transient takes 10 to 20 min on one core (1.5 to 3 CPU-s a bit, more on a loaded"
	@echo "machine). ngspice's log grows in build/signoff/asabaudlink.sim.lane/spec/lane/$(CORNER)/lane.log"
	signoff sim -j $(WORKERS) $(CONFIG) lane --corner $(CORNER)

# ------------------------------------------------------------------ logic bench parameter sets, committed
# The model bench's block simulations at slow and at fast, one corner after the other,
# written to benches/logic as the sets on which the logic bench runs its corner cases.
logic-parameters: setup layout
	@for corner in slow fast; do \
	  signoff sim -j $(WORKERS) $(CONFIG) parameters --corner $$corner --out build/logic-parameters/$$corner && \
	  cp build/logic-parameters/$$corner/spec/parameters/$$corner/parameters.json \
	     benches/logic/parameters_$$corner.json || exit 1; \
	done

# ------------------------------------------------------------------ seeded BER trainings, outside CI
# Eight trainings with the estimate's own jitter and offsets on every sample, each tracked
# for 125,000 cycles, at one corner and preset (the model bench runs tt with preset A).
PRESET ?= A

ber-seeds: setup layout
	ASABAUDLINK_SEEDED_PRESET=$(PRESET) signoff sim -j $(WORKERS) $(CONFIG) seeds --corner $(CORNER) \
	  --out build/ber-seeds/$(CORNER)-$(PRESET)

# ------------------------------------------------------------------ logic's OpenROAD flow
# The kit's stock flow on rtl/ in build/flow, on 2 slots of the worker budget, then
# timing at the three Liberty corners. It took about 10 minutes on 2 threads.
flow: setup
	$(PY) benches/flow.py

# ------------------------------------------------------------------ tests and sign-off
test: pytest signoff pending

pytest: setup
	$(PY) -m pytest -q tests

# Every configuration runs side by side; each log is kept whole and its last line judged.
signoff: setup layout
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run -j $(WORKERS) $$config 2>&1 | tee build/signoff-$$name.log | sed -u "s/^/[$$name] /" ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "---------------- $$name: $$(tail -n 1 build/signoff-$$name.log)"; \
	  tail -n 1 build/signoff-$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

pending:
	@echo "---------------- signoff/pending"
	@cat signoff/pending

# CPU seconds of each bench in the last signoff run of every configuration
cpu-table:
	@python3 -m benches.workers cpu $(foreach config,$(CONFIGS),build/signoff/$(basename $(notdir $(config))))

# ------------------------------------------------------------------ design-time tables and plots
char: setup
	for corner in tt slow fast; do $(PY) char/gmid.py --corner $$corner; done

# ------------------------------------------------------------------ crossed corners, outside CI
crossed: setup
	$(PY) char/crossed/run.py $(if $(BLOCKS),--blocks $(BLOCKS)) $(if $(CORNERS),--corners $(CORNERS))

# ------------------------------------------------------------------ clocked front end fitted, for diagnosis
# CODES as the lane prints them: gdc,gdc2,dac,range,pi
frontend-fit: setup
	$(PY) char/frontend/fit_lane.py --corner $(CORNER) --codes $(CODES)

plots: setup
	$(PY) model/plot_channel.py

clean:
	rm -rf build
