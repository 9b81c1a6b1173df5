# Tamsel: 2.5 GHz, 30-phase PLL on IHP SG13G2.

SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/tamsel.toml
CORNER ?= tt
BLOCK ?= array
ARRAY_GDS := build/array/array.gds
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all venv tables bench loop loop-fault test unit signoff pending model bringup array-gds \
        tempsweep datasheet clean logic logic-params flow crossings

all: loop

# Debian packages, then the venv
$(VENV)/ok: requirements.txt
	bash tools/apt-deps
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/ok

# Sizing tables, every corner
tables: $(VENV)/ok
	$(PY) benches/tables.py

# One bench, one corner
bench: $(VENV)/ok $(ARRAY_GDS)
	signoff sim $(CONFIG) $(BLOCK) --corner $(CORNER)

# Whole-transistor loop (hours)
loop: $(VENV)/ok $(ARRAY_GDS)
	signoff sim $(CONFIG) loop_long --corner $(CORNER)

# Recorded loop fault, tree copy
loop-fault: $(VENV)/ok
	test -f tests/faults/$(FAULT).patch
	rm -rf build/fault/$(FAULT) && mkdir -p build/fault/$(FAULT)
	git ls-files -co --exclude-standard | tar -cf - -T - | tar -xf - -C build/fault/$(FAULT)
	ln -s $(abspath $(VENV)) build/fault/$(FAULT)/$(VENV)
	cd build/fault/$(FAULT) && patch -p1 < tests/faults/$(FAULT).patch && \
	  $(PY) layout/array_gds.py $(ARRAY_GDS) && \
	  signoff sim $(CONFIG) loop --corner tt --out run -j 1

# Logic bench; analog's parameters
logic: $(VENV)/ok
	$(PY) tb/bench.py --out build/logic

logic-params: $(VENV)/ok
	$(PY) tb/gen_analog.py

# Logic's OpenROAD flow
flow: $(VENV)/ok
	$(PY) flow/flow.py --out build/flow/run

unit: $(VENV)/ok
	$(PY) -m unittest discover -s tests -t . -v

signoff: $(VENV)/ok $(ARRAY_GDS)
	signoff run $(CONFIG)

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

# Each locked configuration
CONFIGS := $(patsubst %.limits.toml,%.toml,$(wildcard signoff/*.limits.toml))

# Sign-off runs at once: the limits' row order puts 33 runs ahead of the loop's three, the
# longest chain, so every run starts at once and the loop bench runs its ngspice at nice -20
RUNS := 40

# Units, bring-up, the drawn array, sign-offs side by side (the others' logs after the main
# one's), bench times, the datasheet from this run, pending
test: $(VENV)/ok
	$(MAKE) unit
	$(MAKE) bringup
	$(MAKE) array-gds
	status=0; pids=; mkdir -p build/log; \
	started="$$(date -u '+%Y-%m-%d %H:%M') UTC"; \
	for config in $(filter-out $(CONFIG),$(CONFIGS)); do \
	  signoff run $$config > build/log/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run -j $(RUNS) $(CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(filter-out $(CONFIG),$(CONFIGS)); do cat build/log/$$(basename $$config .toml).log; done; \
	$(PY) benches/bench_times.py $(foreach c,$(CONFIGS),build/signoff/$(basename $(notdir $(c)))) \
	  || status=1; \
	RUN="make test on commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown), started \
	$$started, ended $$(date -u '+%H:%M') UTC" $(MAKE) --no-print-directory datasheet || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

# Model and loop, one corner
model: $(VENV)/ok $(ARRAY_GDS)
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER) -j 2
	signoff sim $(CONFIG) loop --corner $(CORNER) --out build/model/$(CORNER)/loop -j 1
	$(PY) model/plot.py doc/plots/phase_noise_estimate_$(CORNER).png \
	  build/model/$(CORNER)/spec/model/*/phase_noise.json
	$(PY) benches/loop.py --plot-step doc/plots/step_response_$(CORNER).png \
	  $$(ls -d build/model/$(CORNER)/loop/spec/loop/*/ | head -1)

# The array drawn, which every bench of the array simulates extracted
array-gds: $(VENV)/ok
	$(PY) layout/array_gds.py $(ARRAY_GDS)

$(ARRAY_GDS): layout/array_gds.py $(VENV)/ok
	$(PY) layout/array_gds.py $@

# C driver against the Verilated logic and the behavioural analog, one job
BRINGUP := build/bringup
bringup:
	bash tools/apt-deps
	rm -rf $(BRINGUP) && mkdir -p $(BRINGUP)
	gcc -std=c99 -pedantic -Wall -Wextra -Werror -O2 -c bringup/tamsel.c -o $(BRINGUP)/tamsel.o
	verilator --cc --exe --build --timing -j 1 --timescale 1ns/1fs -Wno-ZERODLY \
	  --top-module tamsel_bringup -Itb -CFLAGS "-std=c++17 -Wall -I$(CURDIR)/bringup" \
	  --Mdir $(BRINGUP)/obj_dir -o Vtamsel_bringup rtl/tamsel_ctrl.sv tb/tamsel_analog.sv \
	  bringup/tamsel_bringup.sv bringup/harness.cpp $(CURDIR)/$(BRINGUP)/tamsel.o \
	  > $(BRINGUP)/build.log 2>&1 || { tail -40 $(BRINGUP)/build.log; exit 1; }
	! grep -n "bringup/.*warning:" $(BRINGUP)/build.log
	set -o pipefail; $(BRINGUP)/obj_dir/Vtamsel_bringup | tee $(BRINGUP)/cases.log
	grep -qx bringup_end $(BRINGUP)/cases.log

# Recorded drift sweep, three runs at once; writes doc/tempsweep.md
TEMPSWEEP_JOBS := 3
tempsweep: $(VENV)/ok $(ARRAY_GDS)
	$(PY) benches/tempsweep.py sweep --out build/tempsweep --jobs $(TEMPSWEEP_JOBS) \
	  --doc doc/tempsweep.md

# Corner crossings, each block's shortest bench, three runs at once on three cores (a preset run
# holds five ngspice sessions); writes doc/crossings.md
CROSSINGS_CPUS := 0-2
crossings: $(VENV)/ok $(ARRAY_GDS)
	taskset -c $(CROSSINGS_CPUS) $(PY) benches/crossings.py all --out build/crossings \
	  --doc doc/crossings.md

# Datasheet from the last sign-off's tables; RUN names that run (command, date, time UTC)
datasheet: $(VENV)/ok
	@test -n "$$RUN" || { echo 'make datasheet: give RUN="the sign-off run"' >&2; exit 1; }
	$(PY) benches/datasheet.py --run "$$RUN" --spec build/signoff/tamsel/spec \
	  --array-spec build/signoff/array/spec

clean:
	rm -rf build
