# SIFTA review table

Each finding of "Design review of the SIFTA architecture", each case of its second
review of the plan, each finding of its review of the next issues (R1 to R5) and of its
third-turn review (T1, T2, P1 so far) and of its fourth-turn review (F1, F2, F3 and F5 so far), with the test or run that covers it and its state. "Covered" means
the named test or run exists and passes on the current build; "open" names the part
that will cover it, which stands in signoff/pending.

| finding | what | covered by | state |
|---|---|---|---|
| L1 | four λ parameters unreachable by alterparam (statistical tails) | tests/test_session.py: `test_stripped_include_equals_kit_lines` (our include against the kit's `.lib` section, 1e-6), `test_alterparam_reaches_stripped_parameter` (sw_polycd moves inv_1's delay); the +2σ reach probe before every sensitivity run (sifta/sensitivity.py `probe_verdict`), with tests/test_sens_runs.py `test_reach_probe_refuses_a_parameter_that_moves_nothing` (a parameter our devices do not reference is refused, naming it) and tests/test_sensitivity.py (just inside and just past the noise bound, the edge with the most noise bounds in both orders, garbled input); tests/test_params.py (λ as read, refusals) | covered |
| L2 | a three-state output's own capacitance counted twice | the table index includes Z's own capacitance and the deck's external capacitor is index − C_Z, the grid's first load (2.4537 fF) above C_Z (1.42 fF at tt, 1.45 fF at ss); tests/test_tristate_cell.py `test_load_convention_on_one_entry` (one entry against the same run with the capacitor written out, and the index on the deck 16.8 ps slower) and `test_own_capacitance_against_a_current_source`; the tristate bench's `load_over_bound` (OpenSTA's einvp_1 → inv_1 against ngspice of the two cells: 0.73 at tt, 0.60 at ss, 2026-12-21), which showed OpenSTA adding C_Z to the net and led to the pin capacitance taken to the input's threshold; signoff's fault tristate_index_load (the index on the deck) is caught by tristate_load at 9.67 and 9.23 (docs/method.md, "Driver and measurement"); both conventions measured by scripts/load_convention.py (docs/method.md, "Three-state output (einvp_1)") | covered; signoff's arcs check loads the index as the external capacitor and stands as 'tool:' rows (sifta:arcs:sky130_fd_sc_hd__einvp_1/*) |
| L3 | the distinct chain's falling edge is a min | path check on both edges | open (sifta:spec:path_mean) |
| L4 | drift pairs entries at different loads | one grid for all corners: tests/test_grid.py (inside both corners' shipped ranges, base points present, at most 12 added an axis, every interval of the final grid within half the arc bound, an arc left out standing in signoff/pending; the grid rule on synthetic responses: two levels of split, 12 added points allowed and a 13th leaving the arc out); drift pairing by values | grid covered; drift open (part:drift) |
| L5 | the disable bench cannot settle | Z held at VDD/2 by a source, the delay to 10% of the source's current (sifta/measure.py `disable_delay`; tests/test_measure.py: a hand-calculated 10% time, a current that never falls, zero current before the edge, each just past its limit); the table flat in load by construction; the tristate bench's `disable_over_bound` against a second simulation of the same quantity (F1 below) | covered: 0.0053 at tt, 0.0059 at ss (bench run of 2026-12-21 on the committed samples) |
| L6 | slew_derate_from_library applied inverted | tests/test_measure.py, derate 0.5 on a synthetic ramp, and the driver built by `full_ramp` measured back | covered |
| O2 | the close chain cannot exercise the two-moment max | close chain, assert on \|a0 − b0\| < θ, unit tests of the max | open (sifta:spec:path_mean) |
| O3 | the CI budget does not add up | each stage prints its run count, model loads and wall time (`characterize`, `grid`, `sensitivities`: nominal, reach probe, each round), and its progress by count on standard error (tests/test_progress.py); CI runs sensitivities on the whole groups of configs/ci_sample.toml only; per-run cost cut from 232 to 89 ms (docs/method.md, "Transient settings"); the affine bench prints its runs (800 a corner) and cache hits; `sifta mc` prints its runs, cache hits, loads and wall time against the budget table's 8,400 (CI sample) or 30,000 (`make lib`) runs a corner (in CI's sample of eight cells, 2026-12-21: 1,200 at tt and 5,600 at ss, where a22oi_1 A1->Y runs the slowest state of each table and einvp_1 TE->Z(enable) joins the sample) | covered for the parts built |
| O4 | the step-agreement floor mixes units | D in time per σ; the floor from the measured noise (docs/method.md, "Noise floor"); tests/test_sensitivity.py: just inside and just past the floor and the relative bound in both orders of the steps, below floor marked not flagged, the first agreeing pair wins, never agreeing flagged | covered |
| B1 | a reset at every grid point doubles every run | tests/test_session.py `test_alter_and_reset_routes_agree` (1e-6); the session re-applies its alters after `reset`, which re-loads the circuit | covered |
| B2 | the models load in about 9 s through `.lib` | the deck includes the files; docs/method.md, "Kit facts": 0.09-0.13 s against 4.9-14.2 s (2026-12-20) | covered |
| B3 | Monte Carlo by deck switching or merged benches | tests/test_session.py `test_workers_1_and_3_identical` (the pool); sifta/montecarlo.py runs each sample of a cell as one chunk (every parameter by `alterparam`, one `reset`, then `alter` only) and each measurement in its own transient; tests/test_montecarlo_runs.py `test_sample_k_is_the_same_whatever_workers_or_order` (1 and 3 workers, the samples in reverse order, identical values); tests/test_montecarlo.py `test_rows_are_the_same_whatever_n` | covered |
| B4 | the CI sample | configs/ci_sample.toml: whole timing groups, one for each arc class built (buf_4 A->X, a plain drive; a22oi_1 A1->Y, the slowest of three side states; mux2i_1 S->Y[A0&!A1], a `when` group; einvp_1 TE->Z(enable), the three-state enable, since 2026-12-21); inv_1 A->Y, the first stage of sta/lvf_chain.v, left the sample on 2026-12-21 to keep CI inside 45 minutes with seven cells, and joins again with the path chains' groups when the path check is built; `make check` builds the sample, `make lib` every group; CI's build plays back the sample's groups before it writes the LVF library, which carries sigma on the sample's groups and a comment on each other group; the affine bench judges the sample's groups of the cells in that library (docs/method.md, "Playback"); `sifta mc --groups sample` runs the sample's groups that carry sigma tables in that library and the sigma bench judges every such group (docs/method.md, "Monte Carlo of the λ model") | covered |
| B5 | fault re-checks re-simulate and time out | run cache keyed on the runs' inputs (sifta/characterize.py `Runner.cache_key`, sifta/cache.py); tests/test_sens_runs.py: a second run makes no runs and gives identical numbers; tests/test_cache.py; the sign_flip fault's build (`make refit`) re-fits with `sensitivities --cached`, which refuses any point not in the cache, and the affine bench's runs go through the cache (signoff's fault took 27 s, 2026-12-20); the sigma_variance fault's build (`make relib`) rewrites the libraries from the store with no ngspice run and the sigma bench reads every run from the cache only (signoff's two faults together took 48 s, 2026-12-21) | covered |
| second review, case 1 | path sigma leaves out the next stage's delay moving with the varying slew (three stages: 15 ps predicted, about 18 ps true) | rule written into the path part's row: carry each stage's output slew as an affine form and add (∂D/∂slew)·s_slew to the next delay, with slopes from the x0 tables | not built yet: listed under sifta:spec:path_sigma in signoff/pending; the case held for the plan |
| second review, case 2 | a flagged sensitivity has no defined LVF value (summing the agreed terms hides the flagged one) | the store keeps a flagged parameter with its D values and no s; `sifta sensitivities` exits 1 naming each flagged entry with its D values (tests/test_sens_runs.py `test_flagged_entry_is_stored_as_flagged_and_fails_the_command`); `sifta liberty --store` writes no sigma table for a group with a flagged entry and leaves its cell out of the LVF library, naming the D values, while the nominal library keeps it (tests/test_lvf.py `test_flagged_group_leaves_its_cell_out`, tests/test_two_libraries.py `test_flagged_cell_stays_in_the_nominal_library_only`); the runs of 2026-12-20 leave a22oi_1 and inv_1 out of the tt LVF library (signoff/pending) | covered |
| second review, case 3 | the run cache returns old results after the transient settings or the measurement code change | the key holds the transient step and stop time, the header thresholds and VDD, and a hash of sifta/ngspice.py, session.py, measure.py, point.py and the deck template, beside the model text, options, corner, temperature, cell netlist, point and λ state; tests/test_sens_runs.py `test_cache_key_misses_on_step_threshold_and_measure_code` | covered |
| second review, case 4 | one arc left out, its cell kept; a cell written from an earlier run's result | sifta/characterize.py removes each cell's earlier result before its runs and leaves a cell with any failed arc out whole; `characterize` removes the earlier library before its runs and exits 1 naming each cell and arc with its reason; `liberty` refuses a result whose fingerprint is not today's. tests/test_left_out.py, in a copy in a temporary folder: inv_1 characterised, its pull-down drain moved off Y, characterised again (exit 1, library and result without inv_1); `liberty` after the netlist changed (exit 1); a22oi_1 with only its A arcs failing (left out whole, inv_1 written); an arc left out by the grid rule (its cell left out before any run) | covered |
| second review, case 5 | three-state disable timed on a driver current that is zero (Z held at the driven rail) | tests/test_disable_current.py: einvp_1 from its template at tt, A=0 and A=1, TE falling, Z held at the rail and at VDD/2; docs/method.md, "Three-state disable: the driver current before the edge" (pA at the rail, 55 and 159 µA at VDD/2); the disable tables hold Z at VDD/2 and refuse a current below 1 µA before the edge (tests/test_measure.py `test_disable_zero_current_before_the_edge_raises`, tests/test_tristate_cell.py `test_disable_refuses_the_driven_rail_and_a_bad_hold`) | covered |
| R1 | the CI budget cannot hold with sensitivities on the refined grid | x0 and s on the 5x5 base grid (configs/grid.toml keeps the base axes); the CI sample as whole groups; each stage prints its run count and its progress on standard error | covered for sensitivities; the CI time is in the closing note of the issue that built them |
| R2 | signoff's rebuilt check fails when CI writes LVF on a sample only | liberty/ commits the libraries that CI writes (`make samples` after `make sample`): the nominal ones, and the LVF ones with sigma on the sample's groups and a comment on each other group; each signoff configuration has a [[rebuilt]] entry over its own libraries, and both pass (2026-12-20) | covered |
| R3 | the sign-flip fault may be caught nowhere | playback checks every entry of the sample's groups in the LVF library, so the nfet-driven ones and the slowest slew at the lightest load per edge are among them; the bench prints each entry's expected margin from the store (largest 8.10 at tt, 7.33 at ss, over the judged groups); signoff/sifta_lvf.toml's fault sign_flip is caught by affine_unseen at 9.97 (tt) and 41.12 (ss) (2026-12-20); tests/test_affine.py `test_sign_flip_margin_written_out` | covered |
| R4 | the disable check against a weak pull cannot pass, and its flatness cannot fail | no weak pull: the second simulation holds Z by a source as the table does (F1 below); the holds of 0.25 and 0.75 VDD and the supply-pin current are printed as a study with no bound; no figure claims flatness | covered |
| R5 | the three-state load convention may disagree with signoff's arcs check | scripts/load_convention.py: one einvp_1 build each way, signoff's arcs and the tristate bench's load half on each (index − C_Z: 7 of 32 signoff items, load_over_bound 0.73 and 0.60; index: 32 of 32, 9.67 and 9.23); index − C_Z kept | covered; signoff's disagreement stands as 'tool:' rows |
| not reached, side state | which side state playback uses under Δλ | the one chosen at nominal and stored with the entry (the state whose x0 and s the store holds); sifta/checks/affine.py `point_of` | covered |
| not reached, flagged entries | how the writer fills flagged entries | it does not: the group gets no sigma table and its cell is left out (case 2 above) | covered |
| T1 | the grid's cap of 4 added points leaves inv_1 out | the cap is 12 an axis (sifta/characterize.py `MAX_ADDED`); tests/test_grid.py `test_twelve_added_points_are_allowed` and `test_a_thirteenth_point_leaves_the_arc_out` on synthetic tables; `python -m sifta grid` over both corners (2026-12-20) gives inv_1 A->Y 5 added slews and 8 added loads, every final interval within half the bound (configs/grid.toml); inv_1's nominal tables in both nominal libraries under signoff's liberty, logic, arcs and reference (docs/method.md, "Reference against the kit") | covered |
| T2 | at tt the LVF rule leaves one cell for signoff to judge | two libraries a corner: build/lib/sifta_CORNER.lib (every cell whose nominal tables were built) and sifta_CORNER_lvf.lib (the same cell groups plus ocv_sigma tables, only cells whose every group has agreed sensitivities and passed playback); signoff/sifta.toml judges the first, signoff/sifta_lvf.toml the second; tests/test_two_libraries.py (the LVF cell groups without their ocv_sigma tables equal the nominal ones, read back with liberty-parser; a cell only in the LVF library fails; a flagged cell stays in the nominal library only and the command exits 1 naming it); the cause of the kink named and shown (docs/method.md, "Sensitivities"; scripts/eta0_clamp.py) | covered |
| P1 | no inverter, no mapping | inv_1 is back in both nominal libraries (T1) and nand2_1 is built; the bench `mapping` (sifta/checks/mapping.py, synth/) maps synth/designs/full_adder_mux.v and aoi_maj.v onto each written library with `abc -liberty` and proves each mapped netlist equal to its RTL (a miter, `sat -verify`); tests/test_mapping.py fails it on a library without nand2_1, on an edited netlist and on a Yosys error; the nominal libraries map at tt and ss; the LVF libraries lack inv_1, without which ABC cannot map, and sifta_lvf:spec:mapping says so | covered for the nominal libraries; open for the LVF ones (sifta_lvf:spec:mapping) |
| F1 | the disable bench's second route times another event (the supply-pin current stops when Xne turns off, while Z's current goes on charging n_pd) | sifta/checks/tristate.py `second_delay`: the same quantity (Z held at VDD/2, TE's threshold to 10% of the hold source's current) by the ngspice program in batch on a flat deck written from cells/sky130_fd_sc_hd__einvp_1.spice, ngspice's own `meas`, a max step four times finer; tests/test_disable_second.py (a hand-made current through the same `meas` lines, swapped edges, no crossing, a time-out); the supply-pin current as a study (13.1 ps at tt and 21.2 ps at ss behind the table's cell_rise) | covered: disable_over_bound 0.0053 at tt, 0.0059 at ss |
| F2 | the disable and load rows were not accuracy rows | tristate_load and tristate_disable in sifta/checks/pending.py `ACCURACY_SPECS`; tests/test_pending.py `test_tristate_rows_are_accuracy_rows`; the row sifta:spec:tristate_disable dropped | covered |
| F3 | Yosys's abc hangs CI where TERM is unset or dumb | the cause: yosys types `source TMPDIR/yosys-abc-XXXXXX/abc.script` at yosys-abc's prompt, and readline, taking an unknown terminal for 80 columns, scrolls a line of 79 characters sideways, so yosys never reads abc's end marker (TMPDIR of 35 characters passes, 36 hangs); the mapping bench gives Yosys TERM=dumb and COLUMNS=8192; every yosys, sta and ngspice batch run goes through sifta/external.py (a time-out that kills the run's process group and names the program, script and log); tests/test_mapping.py `test_maps_with_term_unset_or_dumb`, `test_yosys_past_its_timeout_fails` | covered |
| F5 | CI's budget rested on a per-run cost that no machine here shows | an arc, enable or pin-capacitance run ends once its output is within 2% of VDD of its end rail and the input is past its threshold (ngspice's `stop when`); scripts/transient_cost.py `--stop`: CPU a run 0.512 of the run to the stop time over the base grids of inv_1, a22oi_1 and einvp_1 (0.45 at tt, 0.57 at ss), every delay and slew unchanged; `--hazards` on xor2_1 and mux2i_1: no output leaves the band after the early end; tests/test_session.py, tests/test_transient.py | built; the goal of half is met at tt, not at ss (docs/method.md, "Transient settings") |
| session, stop time | `Session.tran`'s check that a run reached its stop time used numpy's default atol of 1e-8 s, so a run ending up to 10 ns short passed | atol=0 (sifta/session.py); tests/test_session.py `test_early_end_accepted_only_where_met` (found by it) | covered |
