# Tamsel: 2.5 GHz, 30-phase receive clock PLL on IHP SG13G2.
# `make loop` runs the closed loop on transistors at the typical corner; `make test` runs the
# unit tests, then the whole sign-off, then prints what is still open.

SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/tamsel.toml
CORNER ?= tt
BLOCK ?= array
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all venv tables bench loop test unit signoff pending model bringup array-gds \
        tempsweep datasheet clean

all: loop

# The project's Python: numpy, scipy, matplotlib and gdstk, nothing else from a registry.
# tools/apt-deps first installs the Debian packages it needs where they are missing (as root).
$(VENV)/ok: requirements.txt
	bash tools/apt-deps
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/ok

# Sizing tables: gm/ID, npn13G2 speed, CML and inverter delays, every corner and temperature end.
tables: $(VENV)/ok
	$(PY) benches/tables.py

# One block bench at one corner, e.g. make bench BLOCK=array CORNER=ss.
bench: $(VENV)/ok
	signoff sim $(CONFIG) $(BLOCK) --corner $(CORNER)

# The closed loop on transistors at one corner (the main job: the typical corner).
loop: $(VENV)/ok
	signoff sim $(CONFIG) loop --corner $(CORNER) -D closed_loop=$(CORNER)

unit: $(VENV)/ok
	$(PY) -m unittest discover -s tests -t . -v

signoff: $(VENV)/ok
	signoff run $(CONFIG)

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

# Unit tests, then the whole sign-off, then each bench run's wall time (design review R10), then
# the open items. The sign-off's verdict is its last line; only SIGNOFF PASS is signed off.
test: $(VENV)/ok
	$(MAKE) unit
	status=0; signoff run $(CONFIG) || status=$$?; \
	$(PY) benches/bench_times.py build/signoff/tamsel/spec || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

# Parts of the specification that later issues build; each says so and fails.
model bringup array-gds tempsweep datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2; exit 1

clean:
	rm -rf build
