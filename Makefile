# ----------------------------------------------------------------------------
# Makefile: set-up, main job, tests and sign-off
# ----------------------------------------------------------------------------

SHELL         := bash
.SHELLFLAGS   := -eu -o pipefail -c
.DEFAULT_GOAL := all

# Steps share the cores among their own workers, so make itself runs one
# target at a time and check keeps its order under make -j.
.NOTPARALLEL:

# settings
CORNER   ?= tt
JOBS     ?= $(shell nproc)
CELLS    ?=
VIEW     ?= both
MAX_RUNS ?=
TIMES    ?=
BENCH_CELLS := inv_1,nand2_1

VENV     := .venv
STAMP    := $(VENV)/.installed
PYTHON   := $(VENV)/bin/python
TWIGS    := $(VENV)/bin/twigs

# step clock
# With TIMES set to a file, each step appends its name and wall seconds.
clock_start = $(if $(TIMES),@mkdir -p build && date +%s > build/.clock-$(1))
clock_stop  = $(if $(TIMES),@echo "$(1) $$(( $$(date +%s) - $$(cat build/.clock-$(1)) ))" >> $(TIMES))

.PHONY: all check test run compare timestep timestep-sample map outcap mismatch signoff results doc sample bench clean

all: run

# environment

$(STAMP): pyproject.toml
	$(call clock_start,environment)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e .
	touch $@
	$(call clock_stop,environment)

# main job and tests

# With VIEW=both the two views run side by side, each with JOBS workers, so that one
# view's decks fill the cores while the other waits at the end of a stage.
RUN_VIEWS := $(if $(filter both,$(VIEW)),drawn layout,$(VIEW))
RUN_ARGS   = --corner $(CORNER) --jobs $(JOBS)$(if $(CELLS), --cells $(CELLS))$(if $(MAX_RUNS), --max-runs $(MAX_RUNS))

run: $(STAMP)
	$(call clock_start,characterisation)
	status=0; pids=(); \
	for view in $(RUN_VIEWS); do $(TWIGS) run $(RUN_ARGS) --view $$view & pids+=($$!); done; \
	for pid in "$${pids[@]}"; do wait $$pid || status=1; done; \
	exit $$status
	$(call clock_stop,characterisation)

# the whole time-step study; make doc copies its pages to doc/results/
timestep: $(STAMP)
	$(call clock_start,timestep)
	$(TWIGS) timestep --corner $(CORNER) --jobs $(JOBS) --view $(VIEW)
	$(call clock_stop,timestep)

# CI's sample of the committed tt study on both views, whatever CORNER and VIEW say;
# it fails before any run where a page's digest differs from the checkout's.
timestep-sample: $(STAMP)
	$(call clock_start,timestep-sample)
	$(TWIGS) timestep --corner tt --jobs $(JOBS) --view both --sample doc/results/timestep.md doc/results/timestep_layout.md
	$(call clock_stop,timestep-sample)

# designs/*.v mapped by Yosys's ABC onto the cells of the libraries that run wrote
map: $(STAMP)
	$(call clock_start,mapping)
	$(TWIGS) map --corner $(CORNER) --view $(VIEW)
	$(call clock_stop,mapping)

# the kit's library on the netlist ladder, both views
compare: $(STAMP)
	$(call clock_start,compare)
	$(TWIGS) compare --corner $(CORNER) --jobs $(JOBS)
	$(call clock_stop,compare)

# delay against overshoot under mismatch, the CI condition (MISMATCH=--all for every one)
MISMATCH ?=
mismatch: $(STAMP)
	$(call clock_start,mismatch)
	$(TWIGS) mismatch --corner $(CORNER) --jobs $(JOBS) $(MISMATCH)
	$(call clock_stop,mismatch)

# output capacitance that the layout adds, against its hand estimate
outcap: $(STAMP)
	$(call clock_start,outcap)
	$(TWIGS) outcap --corner $(CORNER) --jobs $(JOBS)
	$(call clock_stop,outcap)

# results page of both views, which needs run, outcap and signoff first
results: $(STAMP)
	$(TWIGS) results --corner $(CORNER)

# The committed result pages are copied from a build that ran make check.
doc:
	cp build/report/tt/views.md doc/results/tt.md
	cp build/report/tt/mapping.md doc/results/mapping.md
	cp build/report/tt/layout/mapping.md doc/results/mapping_layout.md
	cp build/report/tt/timestep.md doc/results/timestep.md
	cp build/report/tt/layout/timestep.md doc/results/timestep_layout.md
	cp build/report/tt/mismatch/mismatch.md doc/results/mismatch.md

# The committed samples are the tt Liberty files of both views and the default cells,
# whatever CORNER, VIEW and CELLS say.
sample: $(STAMP)
	$(TWIGS) run --corner tt --jobs $(JOBS) --view both
	mkdir -p samples/tt
	cp build/lib/tt/*.lib samples/tt/

# The bench's baseline holds the first two cells, so they are its default.
bench: $(STAMP)
	$(TWIGS) bench --corner $(CORNER) --jobs $(JOBS) --view $(VIEW) --cells $(if $(CELLS),$(CELLS),$(BENCH_CELLS))

# The suite runs on every core, and tests that share a costly fixture keep to one
# worker by their xdist_group.
test: $(STAMP)
	$(call clock_start,pytest)
	$(PYTHON) -m pytest -q -n $(JOBS) --dist loadgroup
	$(call clock_stop,pytest)

# sign-off, one configuration for each netlist view
# signoff exits 0 on OPEN and PARTIAL too, so its last line is checked.
signoff:
	$(call clock_start,signoff)
	mkdir -p build
	signoff run signoff/twigs.toml -j $(JOBS) | tee build/signoff.out
	signoff run signoff/twigs_layout.toml -j $(JOBS) | tee build/signoff_layout.out
	.ci/verdict build/signoff.out > /dev/null
	.ci/verdict build/signoff_layout.out > /dev/null
	$(call clock_stop,signoff)

check: run compare timestep-sample map outcap mismatch test signoff results
	@echo
	@echo "== signoff/pending"
	@if [[ -s signoff/pending ]]; then cat signoff/pending; else echo "(empty)"; fi

clean:
	rm -rf build
