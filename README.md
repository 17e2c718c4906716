# SIFTA

SIFTA (Sensitivity-Indexed Figures for Timing Audit) characterises standard cells of
its own, built from sky130A's sky130_fd_pr 1.8 V devices with the widths of the
matching sky130_fd_sc_hd cells, and writes Liberty for OpenSTA and Yosys. It tests one
claim: cell delay and output slew are affine in the kit's process parameters,
x(Δλ) = x0 + sᵀΔλ. Every number in a written library comes from SIFTA's own ngspice
runs (libngspice through ctypes); nothing is copied from a shipped library.

What is built today: the kit reader, λ read from the kit's statistical model files
(`sifta params`), eight cells (inv_1, buf_4, a22oi_1, mux2i_1, xor2_1, maj3_1,
einvp_1, nand2_1) generated from the kit's widths, with `when` groups where an input's
sense depends on the others (the MUX2I select, both XOR2 inputs), and the tri-state
inverter's three_state output with its three_state_enable and three_state_disable
groups and its driver-off capacitance,
the ngspice session and worker pool, measurement, nominal 2-D tables with the grid rule,
pin capacitance, sensitivities by central differences with the step sweep on each arc's
5x5 base grid, with the reach probe, the run cache and the baseline store, the playback
bench `affine` (the affine model against direct ngspice runs at unseen Δλ points), the
Monte Carlo of the λ model (`sifta mc`, 200 fixed-seed samples a corner) with the bench
`sigma` (LVF sigma against it), the benches `header` (the written header against the
shipped hd header), `mapping` (Yosys maps small designs onto each library and proves
them equal to their RTL) and `tristate` (OpenSTA's einvp_1 driving inv_1 against
ngspice of the two cells, and the disable tables against a second simulation of
the same delay by the ngspice program in batch), the path check (`sifta path`: affine
arrival times through two chains of our cells, summed and joined by a two-moment max,
against a 500-sample Monte Carlo of each chain at transistor level, bench `path`),
OpenSTA's timed paths through three chains against their transistor decks (bench `path
--sta`, with a second simulation on the deck that OpenSTA's write_path_spice writes, and
OpenSTA's statistical path beside the path check's sigma), the drift comparer (`sifta
drift A B`: two stores paired entry by entry and coefficient by coefficient, with a
report and histograms, bench `drift` on two pairs, reltol tenfold tighter against tt and
tt against ss), and two libraries a corner, at tt_025C_1v80 and ss_100C_1v60:

| library | holds |
|---|---|
| build/lib/sifta_CORNER.lib (nominal) | every cell whose nominal tables were built; no ocv_sigma groups |
| build/lib/sifta_CORNER_lvf.lib (LVF) | the same cell groups plus ocv_sigma tables, sigma = sqrt(sᵀΣs) from the store, for the cells whose every timing group has agreed sensitivities and passed playback and the Monte Carlo sigma check |

The nominal libraries hold all eight cells at both corners. `make lib`'s LVF library
holds buf_4 alone at tt, because the kit's drain current has a kink in sw_polycd there
that flags slow-input entries of every other cell (SIFTA method, "Sensitivities"),
and every cell but inv_1 at ss, where inv_1's playback misses. What is not built yet,
or left out, stands in `signoff/pending`, a row each with its reason.

## On a fresh machine

    make lib      # every configuration: nominal tables, sensitivities of every arc of
                  # every cell into build/store/CONFIG.sqlite (report:
                  # build/report/CONFIG/), the affine playback of every group, both
                  # libraries of each corner (build/lib/), Monte Carlo on every group
                  # of the LVF library (report: build/report/CONFIG/monte_carlo.md),
                  # both libraries again with the sigma gate, the path check, then
                  # the sensitivities of every arc at reltol tenfold tighter
                  # (configs/sky130_tt_reltol.toml) and both drift reports
                  # (build/report/drift/)
    make check    # what CI runs: tests, cell check, λ listing, nominal tables of every
                  # cell, sensitivities, playback, LVF and Monte Carlo of the CI
                  # sample (configs/ci_sample.toml), the path check, the reltol
                  # pair's three groups (configs/reltol_sample.toml) and both drift
                  # reports, pending list, both signoff runs
    make samples  # after make sample: copy CI's libraries into liberty/ (commit them)

Both make a virtual environment in build/venv and install the package there, at the
versions pinned in constraints.txt (`make constraints` rewrites it from the venv). They
need, on PATH or where the kit lies: python3 (3.11), ngspice 45's shared library
libngspice, the sky130A kit under $PDK_ROOT, OpenSTA (`sta`) and Yosys (read by the
sign-off), and `signoff`.

`make lib` runs every configuration and exits non-zero when any cell is left out of
either library, or any sensitivity entry is flagged, naming each with its reason. Both
libraries of a corner are removed before its runs, so they hold only the cells
characterised by that run, and the store only that run's entries.

## Sign-off

The project's sign-off is the machine's `signoff` command, a tool this project needs. It
runs whole on what the build has just written, once for each library kind:
`signoff run signoff/sifta.toml` judges the nominal libraries (with the project's
benches `header`, `mapping` and `tristate`, sifta/checks/tristate.py, spec rows
tristate_load and tristate_disable, the bench `path --sta`, sifta/checks/path.py, spec
row path_sta, the fault mux2i_length and the fault
tristate_index_load, tests/faults/tristate_index_load.patch, rebuilt by `make
retristate`), and
`signoff run signoff/sifta_lvf.toml` the LVF libraries (with the project's bench
`affine`, sifta/checks/affine.py, spec row affine_unseen, the bench `sigma`,
sifta/checks/sigma.py, spec row sigma_vs_monte_carlo, the fault sign_flip,
tests/faults/sign_flip.patch, rebuilt by `make refit` from the run cache alone, and the
fault sigma_variance, tests/faults/sigma_variance.patch, rebuilt by `make relib` from
the store with no ngspice run, the bench `path`, sifta/checks/path.py, spec rows
path_mean, path_sigma and path_sigma_paired, the faults max_smaller,
tests/faults/max_smaller.patch, and slew_flipped, tests/faults/slew_flipped.patch, both
rebuilt by `make repath` from the run cache alone, and the bench `drift`,
sifta/checks/drift.py, stretch rows drift_reltol and drift_corner). Only a
last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item
stands in `signoff/pending` with its reason; that is not a release. `make check` runs
both and fails when either fails.

## Layout

    sifta/            the package: kit, params, cells, session, point, measure, runner
                      (decks, chunks of points, λ states, run cache keys), grid (the
                      grid rule), characterize (nominal tables, pin capacitance),
                      sensitivity, targets (a store entry and the run that measures
                      it), montecarlo, chain (the path chains' netlists, stages and
                      deck), ssta (canonical forms, sum and two-moment max), path (the
                      path check), drift (the drift comparer), cache, store, lvf,
                      liberty, external (runs of
                      yosys, sta and ngspice in batch, each with a time-out), cli
    sifta/decks/      SPICE deck templates
    sifta/checks/     the project's own checks: the pending-list rule, the benches
                      affine, sigma, path, header, mapping, tristate and drift
    sta/              OpenSTA scripts and netlists: path.tcl (a chain's timed path,
                      report_checks, and its deck by write_path_spice), ssta.tcl (a
                      chain's statistical path from LVF), tristate_load.tcl (einvp_1
                      driving inv_1, report_dcalc), path_distinct.v, path_close.v and
                      path_tied.v (the path check's chains), subckts.spice (the cells
                      in the form that write_path_spice reads, generated by `sifta
                      cells`)
    cells/            cells/CELL.spice (generated by `sifta cells`) and cells.toml
    configs/          run configurations, grid.toml (generated by `sifta grid`),
                      ci_sample.toml (the CI sample's whole timing groups),
                      reltol_sample.toml (the reltol pair's three groups) and
                      chains.toml (the path check's chains, input slew and loads)
    scripts/          measurement scripts behind figures in the method and reports
    signoff/          sifta.toml and sifta_lvf.toml, the locked limits files of their
                      names, pending
    liberty/          small committed Liberty samples, each naming the run that made it;
                      the LVF samples carry sigma on CI's sample groups only and are
                      not for POCV timing
    doc/method.md     the SIFTA method: measurement definitions, transient settings,
                      grid rule, tolerances, with their reasons
    doc/design_review.rst  the review table: each finding's failing case, severity,
                      fix or reason for none, and the test or run that covers it
    reports/          short reports of single runs, each naming its run
    constraints.txt   the package versions CI installs (generated by `make constraints`)
    tests/            pytest; tests/cases (written here), tests/fixtures (from elsewhere),
                      tests/faults (signoff's planted faults, deliberate test bugs)

Commands (`sifta ...` or `python -m sifta ...`): `sifta cells [--check]`,
`sifta grid CONFIG...`, `sifta characterize CONFIG [--jobs N] [--cells ...] [--work DIR]`,
`sifta liberty CONFIG [--store] [--sample FILE] [--playback FILE] [--listed signoff/pending]`
(rewrites the nominal library from the result files, refusing any whose netlist, grid,
configuration or simulation code has changed since; with --store, the LVF library too,
sigma tables from the store, whose fingerprint must be today's), `sifta params CONFIG`
(λ as the kit states it: name, file and line, distribution, σ, nominal, unit),
`sifta sensitivities CONFIG [--cells ...] [--sample configs/ci_sample.toml] [--cached] [--jobs N]`
(x0 and s into build/store/CONFIG.sqlite; runs kept in the run cache
build/cache/CONFIG.sqlite, keyed on what each run depends on; --cached refuses any run
the cache does not hold), `python -m sifta.checks.affine --corner tt|ss [--groups sample|all] [--no-library] [--out FILE] [--strict]`
(the playback bench as signoff runs it, on the groups of the cells in the corner's LVF
library; the builds play back before writing it, with `--no-library`, and pass the
verdict to `sifta liberty --playback FILE`), `sifta mc CONFIG [--groups sample|all] [--jobs N]`
(Monte Carlo of the λ model on the groups that carry sigma in the LVF library),
`python -m sifta.checks.sigma --corner tt|ss [--strict]` (the sigma bench, from the run
cache only), `sifta path CONFIG [--cached] [--jobs N]` (the path check: each chain
stage's x0 and s at its own operating point, the chains' Monte Carlo into the run cache,
the figures to build/report/CONFIG/path.json), `python -m sifta.checks.path --corner
tt|ss [--sta] [--lvf LIB] [--strict]` (the path bench, from the run cache only: the Monte
Carlo figures with OpenSTA's statistical path on the LVF library beside them, or with
--sta OpenSTA's timed paths on the nominal library). Each stage prints
its run count, model loads and wall time, and its progress (runs done of its total) on
standard error at most every tenth of the stage. The playback bench, `sifta mc` and
the sigma bench take `--seed N` for a review draw with another seed: it prints that it
is a score, not a gate, never fails `--strict`, and writes nothing that `sifta liberty`
accepts (`sifta mc` writes it to build/report/CONFIG/review_seedN/). A configuration's corner is any whose
sky130_fd_sc_hd Liberty the kit ships. The work folder for the per-corner model include
is outside the repository (default: the system's temporary folder; `--work DIR`).
