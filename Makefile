# Thin: every step is a command of the package or of signoff. See README.md.
PYTHON ?= python3
VENV   := build/venv
PY     := $(VENV)/bin/python
JOBS   ?= $(shell env -u OMP_NUM_THREADS nproc)
CORNERS := tt ss
CONFIGS := $(foreach k,$(CORNERS),configs/sky130_$(k).toml)
# The versions that CI installs, passed to every pip call (regenerate: make constraints).
CONSTRAINTS ?= constraints.txt

.PHONY: setup lib sample samples refit relib repath retristate params test cells-check grid check signoff pending constraints clean

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml $(CONSTRAINTS)
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q -c $(CONSTRAINTS) --upgrade pip
	$(PY) -m pip install -q -c $(CONSTRAINTS) -e '.[test]'
	touch $@

# The main job: nominal tables of every configuration, sensitivities of every arc of
# SENS_CELLS into build/store/CONFIG.sqlite, the affine playback of every timing group in
# the store, then both libraries a corner: build/lib/sifta_CORNER.lib (nominal) and
# build/lib/sifta_CORNER_lvf.lib (LVF on every group; a group flagged or missing its
# playback leaves its cell out of it). Monte Carlo then runs on every group of that LVF
# library and the libraries are written again, a sigma miss leaving its cell out; the path
# check (sifta path) runs at each corner, and last the sensitivities of every group at
# reltol tenfold tighter and both drift reports (build/report/drift). Every configuration
# runs; any cell left out of either library, or flagged, is named and fails the target.
SENS_CELLS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_4 sky130_fd_sc_hd__a22oi_1 \
              sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__maj3_1 \
              sky130_fd_sc_hd__einvp_1 sky130_fd_sc_hd__nand2_1
SAMPLE  := configs/ci_sample.toml
# the drift comparer's pairs: tt against tt with reltol tenfold tighter, and tt against ss
RELTOL  := configs/sky130_tt_reltol.toml
DRIFT    = for b in sky130_tt_reltol sky130_ss; do \
             $(PY) -m sifta drift build/store/sky130_tt.sqlite build/store/$$b.sqlite || rc=1; done

lib: setup
	rc=0; for c in $(CONFIGS); do $(PY) -m sifta characterize $$c --jobs $(JOBS) || rc=1; done; \
	for c in $(CONFIGS); do $(PY) -m sifta sensitivities $$c --cells $(SENS_CELLS) --jobs $(JOBS) || rc=1; done; \
	for k in $(CORNERS); do $(PY) -m sifta.checks.affine --corner $$k --groups all --no-library \
	    --jobs $(JOBS) --out build/report/sky130_$$k/affine.json || rc=1; done; \
	for k in $(CORNERS); do $(PY) -m sifta liberty configs/sky130_$$k.toml --store \
	    --playback build/report/sky130_$$k/affine.json || rc=1; done; \
	for c in $(CONFIGS); do $(PY) -m sifta mc $$c --groups all --jobs $(JOBS) || rc=1; done; \
	for k in $(CORNERS); do $(PY) -m sifta liberty configs/sky130_$$k.toml --store \
	    --playback build/report/sky130_$$k/affine.json \
	    --montecarlo build/report/sky130_$$k/montecarlo.json || rc=1; done; \
	for c in $(CONFIGS); do $(PY) -m sifta path $$c --jobs $(JOBS) || rc=1; done; \
	$(PY) -m sifta sensitivities $(RELTOL) --cells $(SENS_CELLS) --jobs $(JOBS) || rc=1; \
	$(DRIFT); \
	if [ $$rc != 0 ]; then echo "make lib: a cell or arc was left out or flagged (named above)" >&2; fi; exit $$rc

# What CI builds: nominal tables of every cell, sensitivities and playback of the
# sample's whole timing groups (configs/ci_sample.toml), the nominal library and the LVF
# library with sigma on the sample's groups (a comment on every other group), Monte Carlo
# on the sample's groups in that library, both libraries again with the sigma gate, then
# the path check (sifta path: its chains' stage entries and Monte Carlo) at each corner,
# the sensitivities of configs/reltol_sample.toml's three groups at reltol tenfold
# tighter, and both drift reports.
# A flagged arc, or a cell left out of the LVF library for a measured miss, that stands
# in signoff/pending with its figures does not fail it; `make lib` names them and fails.
SAMPLE_LIBERTY = --store --sample $(SAMPLE) --playback build/report/sky130_$$k/affine_sample.json --listed signoff/pending
sample: setup
	rc=0; for c in $(CONFIGS); do $(PY) -m sifta characterize $$c --jobs $(JOBS) || rc=1; done; \
	for c in $(CONFIGS); do $(PY) -m sifta sensitivities $$c --sample $(SAMPLE) --listed signoff/pending --jobs $(JOBS) || rc=1; done; \
	for k in $(CORNERS); do $(PY) -m sifta.checks.affine --corner $$k --groups sample --no-library \
	    --jobs $(JOBS) --out build/report/sky130_$$k/affine_sample.json || rc=1; done; \
	for k in $(CORNERS); do $(PY) -m sifta liberty configs/sky130_$$k.toml $(SAMPLE_LIBERTY) || rc=1; done; \
	for k in $(CORNERS); do $(PY) -m sifta mc configs/sky130_$$k.toml --groups sample --jobs $(JOBS) \
	    --out build/report/sky130_$$k/montecarlo_sample.json || rc=1; done; \
	for k in $(CORNERS); do $(PY) -m sifta liberty configs/sky130_$$k.toml $(SAMPLE_LIBERTY) \
	    --montecarlo build/report/sky130_$$k/montecarlo_sample.json || rc=1; done; \
	for c in $(CONFIGS); do $(PY) -m sifta path $$c --jobs $(JOBS) || rc=1; done; \
	$(PY) -m sifta sensitivities $(RELTOL) --sample configs/reltol_sample.toml --listed signoff/pending --jobs $(JOBS) || rc=1; \
	$(DRIFT); \
	if [ $$rc != 0 ]; then echo "make sample: a cell or arc was left out or flagged (named above)" >&2; fi; exit $$rc

# The sample's store and libraries again from the run cache only (a point not held there
# is an error): the build of signoff's sign_flip fault. It writes the LVF library without
# the playback gate, because playback is what the fault is judged by. No setup: it runs
# in signoff's copy of the project with the venv as built.
refit:
	for c in $(CONFIGS); do $(PY) -m sifta sensitivities $$c --sample $(SAMPLE) --listed signoff/pending --cached --jobs $(JOBS) || exit 1; done; \
	for c in $(CONFIGS); do $(PY) -m sifta liberty $$c --store --sample $(SAMPLE) --listed signoff/pending || exit 1; done

# Both libraries of the sample again from the store and the report files of make sample,
# with no ngspice run: the build of signoff's sigma_variance fault.
relib:
	for k in $(CORNERS); do $(PY) -m sifta liberty configs/sky130_$$k.toml $(SAMPLE_LIBERTY) \
	    --montecarlo build/report/sky130_$$k/montecarlo_sample.json || exit 1; done

# The path check again from the run cache only (a run not held there is an error): the
# build of signoff's max_smaller and slew_flipped faults. No setup: it runs in signoff's copy.
repath:
	for c in $(CONFIGS); do $(PY) -m sifta path $$c --cached --jobs $(JOBS) || exit 1; done

# einvp_1 and inv_1 characterised afresh into both nominal libraries, no other cell: the
# build of signoff's tristate_index_load fault. No setup: it runs in signoff's copy.
retristate:
	for c in $(CONFIGS); do $(PY) -m sifta characterize $$c --cells einvp_1 inv_1 --jobs $(JOBS) || exit 1; done

# Copy what CI's build has just written (make sample) into liberty/, signoff's rebuilt
# samples; commit them after a change that moves the library.
samples:
	for f in build/lib/*.lib; do \
	  { echo "/* Sample committed from $$f as written by 'make sample' (CI's build: the LVF library has sigma on the groups of configs/ci_sample.toml), copied by 'make samples'; signoff's rebuilt check compares it with each CI build. */"; \
	    cat "$$f"; } > liberty/$$(basename "$$f").tmp && mv liberty/$$(basename "$$f").tmp liberty/$$(basename "$$f"); done

params: setup
	for c in $(CONFIGS); do $(PY) -m sifta params $$c || exit 1; done

# Decide the grid of every arc once for all corners (writes configs/grid.toml; committed).
grid: setup
	$(PY) -m sifta grid $(CONFIGS) --jobs $(JOBS)

test: setup
	$(PY) -m pytest -q

cells-check: setup
	$(PY) -m sifta cells --check

# Both configurations run whole; either failing fails the target. Each run is bounded:
# timeout ends signoff's whole process group, and the target names the run that hung.
SIGNOFF_TIMEOUT ?= 2400
signoff:
	rc=0; for c in signoff/sifta.toml signoff/sifta_lvf.toml; do \
	  timeout -k 60 $(SIGNOFF_TIMEOUT) signoff run $$c; s=$$?; \
	  if [ $$s = 124 ] || [ $$s = 137 ]; then echo "make signoff: signoff run $$c did not end within $(SIGNOFF_TIMEOUT) s (its logs: build/signoff/)" >&2; fi; \
	  [ $$s = 0 ] || rc=1; done; exit $$rc

pending: setup
	$(PY) -m sifta.checks.pending signoff/pending signoff/sifta.toml signoff/sifta_lvf.toml

# Pin what the venv holds today (run after a deliberate upgrade, then commit).
constraints: setup
	{ echo "# generated by make constraints (pip freeze of build/venv) -- the versions CI installs"; \
	  echo "pip==$$($(PY) -m pip --version | cut -d' ' -f2)"; \
	  $(PY) -m pip freeze --exclude-editable; } > $(CONSTRAINTS).tmp && mv $(CONSTRAINTS).tmp $(CONSTRAINTS)

# What CI runs.
check: test cells-check params sample pending signoff

clean:
	rm -rf build
