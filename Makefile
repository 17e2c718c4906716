# Thin: every step is a command of the package or of signoff. See README.md.
PYTHON ?= python3
VENV   := build/venv
PY     := $(VENV)/bin/python
JOBS   ?= $(shell env -u OMP_NUM_THREADS nproc)
CONFIGS := configs/sky130_tt.toml configs/sky130_ss.toml

.PHONY: setup lib test cells-check grid check signoff pending clean

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

# The main job: characterise every configuration and write build/lib/*.lib.
lib: setup
	for c in $(CONFIGS); do $(PY) -m sifta characterize $$c --jobs $(JOBS) || exit 1; done

# Decide the grid of every arc once for all corners (writes configs/grid.toml; committed).
grid: setup
	$(PY) -m sifta grid $(CONFIGS) --jobs $(JOBS)

test: setup
	$(PY) -m pytest -q

cells-check: setup
	$(PY) -m sifta cells --check

signoff:
	signoff run signoff/sifta.toml

pending: setup
	$(PY) -m sifta.checks.pending signoff/pending signoff/sifta.toml

# What CI runs.
check: test cells-check lib pending signoff

clean:
	rm -rf build
