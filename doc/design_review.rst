SIFTA review table
==================

One row a finding of the design review of the SIFTA architecture and its later turns,
and of the project's own reviews. Severity is high where the finding lets a wrong model
pass or a run hang, medium where it costs time, coverage or a misleading figure, and low
where it is harmless at sky130's values. A row whose part is not built yet names its row
in signoff/pending. The measurements behind each fix are in the SIFTA method.

.. list-table::
   :header-rows: 1
   :widths: 9 27 7 25 22 10

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - L1, O1
     - Four λ parameters carry statistical tails, so ``alterparam`` does not move them and
       their s would be 0
     - high
     - Model include with those lines restated at their nominal; a +2σ reach probe
       before every sensitivity run refuses a parameter that moves nothing
     - tests/test_session.py ``test_stripped_include_equals_kit_lines``,
       ``test_alterparam_reaches_stripped_parameter``; tests/test_sens_runs.py
       ``test_reach_probe_refuses_a_parameter_that_moves_nothing``
     - covered
   * - L2
     - A three-state output's own capacitance is counted twice (index on the deck and
       C_Z added by OpenSTA), about 10 ps at light load
     - high
     - External capacitor = index − C_Z, grid above C_Z
     - tests/test_tristate_cell.py ``test_load_convention_on_one_entry``; bench
       ``tristate`` (tristate_load 0.73 at tt, 0.60 at ss); signoff's fault
       tristate_index_load
     - covered; signoff's arcs check stands as 'tool:' rows
       (``sifta:arcs:sky130_fd_sc_hd__einvp_1/*``)
   * - L3
     - The distinct chain's falling edge is a min (maj3_1 with C=0 is A·B)
     - high
     - Rise with C=0, fall with C=1, both a max
     - tests/test_chain.py ``test_distinct_stages_take_a_max_on_both_edges``,
       ``test_a_min_is_refused``; bench ``path`` on both edges
     - covered
   * - L4, O5
     - Drift pairs entries at different loads when each corner has its own grid
     - medium
     - One grid for all corners, decided once; drift paired by slew and load values
     - tests/test_grid.py (both corners' ranges, at most 12 added points an axis, every
       final interval within half the bound); tests/test_drift.py
       ``test_a_load_on_one_side_only_is_unpaired``
     - covered
   * - L5
     - A resistor on the disabled output cannot settle within the kit's 13-96 ps
       disable delays
     - high
     - Z held at VDD/2 by a source; the delay to 10% of its current
     - tests/test_measure.py (hand-calculated 10% time, no fall, zero current);
       bench ``tristate``, disable_over_bound (row F1)
     - covered
   * - L6
     - ``slew_derate_from_library`` applied inverted in driver and measurement
     - low
     - Derate applied as the Liberty definition states (harmless at sky130's 1.0)
     - tests/test_measure.py, derate 0.5 on a synthetic ramp
     - covered
   * - O2
     - With die-wide λ the close chain's branches are nearly parallel, so a wrong Clark
       formula still passes
     - high
     - Max at two endpoints as the later measured crossing, branches of opposite
       dominant device, assert \|a0 − b0\| < θ; fixed loads of 10 fF so that each
       path's last stage dominates (at 2 fF, ρ 0.97 and θ 0.75 ps at tt; at 10 fF, ρ
       0.72-0.93 and θ 3.0-7.0 ps)
     - tests/test_ssta.py (the max against numerical integration); tests/test_path.py
       ``test_close_paths_must_lie_within_theta``; bench ``path`` (α and T printed)
     - covered; the max moves the close chain's mean by 0.6-1.1% (1.2-2.6 ps), so its formula
       is held by the unit tests, not by the 10% bound
   * - O3, B4
     - The CI budget summed to 101 CPU-minutes without several stages
     - high
     - Counts a stage; CI runs sensitivities, playback and Monte Carlo on the whole
       groups of configs/ci_sample.toml, one a built arc class
     - each stage prints its runs and wall time (tests/test_progress.py); CI's
       clean-clone runs on two CPUs (report "CI's whole run on a clean clone: timings of
       2026-12-21")
     - covered for the parts built
   * - O4
     - The step-agreement floor mixes units (time per volt against time per metre)
     - medium
     - Compare σ·D in ps; floor from the measured run-to-run noise
     - tests/test_sensitivity.py (just inside and past the floor in both orders)
     - covered
   * - B1
     - A reset at every grid point doubles every run
     - medium
     - ``alter`` within a λ state, one reset between states
     - tests/test_session.py ``test_alter_and_reset_routes_agree`` (1e-6)
     - covered
   * - B2
     - The models load in about 9 s through ``.lib``
     - medium
     - The deck includes the section's files directly (0.09-0.13 s)
     - SIFTA method, "Kit facts"
     - covered
   * - B3
     - Monte Carlo by deck switching or merged benches reloads thousands of decks and
       moves a delay by 2.1 ps
     - medium
     - Deck by deck, one reset a sample, each measurement its own transient
     - tests/test_montecarlo_runs.py
       ``test_sample_k_is_the_same_whatever_workers_or_order``
     - covered
   * - B5
     - A cache keyed on the code version makes every fault re-simulate and time out
     - high
     - Run cache keyed on the runs' inputs; fault builds read it only
       (``sensitivities --cached``, ``make relib``)
     - tests/test_sens_runs.py (a second run makes no runs); tests/test_cache.py;
       signoff's faults sign_flip and sigma_variance
     - covered
   * - Not reached: Clark max
     - Clark max numerics as θ → 0 and the scaling k
     - high
     - θ below 1e-12 of the operands' scale returns the operand with the larger
       constant; k from Clark's variance over that of T a + (1 − T) b, refused where
       the latter is zero and the former not
     - tests/test_ssta.py (θ = 0 in both orders, the zero-variance blend refused, the
       result's variance equal to Clark's)
     - covered
   * - Not reached: side state
     - Which side state playback and Monte Carlo use under Δλ
     - medium
     - The state chosen at nominal and stored with the entry
     - sifta/targets.py ``point_of``; tests/test_affine.py
     - covered
   * - Not reached: flagged entries
     - How the writer fills a flagged entry
     - high
     - It does not: no sigma table, the cell leaves the LVF library (second review,
       case 2)
     - tests/test_lvf.py ``test_flagged_group_leaves_its_cell_out``
     - covered
   * - Not reached: signoff's runs
     - How many runs signoff's own arcs and logic checks make
     - low
     - None needed: signoff's whole run is bounded by ``make signoff``'s time-out and
       timed in CI
     - CI's clean-clone run (report "CI's whole run on a clean clone: timings of
       2026-12-21")
     - covered
   * - Second review, case 1
     - Path sigma leaves out the slew's variation (three stages: 15 ps against about
       18 ps)
     - high
     - Each stage's output slew an affine form; (∂D/∂slew)·s_slew added to the next
       delay
     - tests/test_ssta.py (the three-stage case: 18.3 ps, not 15 ps); the distinct
       chain, whose xor2_1 output slew is 62 ps at tt and 85 ps at ss
     - covered
   * - Second review, case 2
     - A flagged sensitivity has no defined LVF value; summing the others hides it
     - high
     - A flagged entry gets no LVF table; the cell leaves the LVF library, named with
       its D values
     - tests/test_sens_runs.py
       ``test_flagged_entry_is_stored_as_flagged_and_fails_the_command``;
       tests/test_two_libraries.py ``test_flagged_cell_stays_in_the_nominal_library_only``
     - covered
   * - Second review, case 3
     - The run cache returns old results after the step or measurement code changes
     - high
     - Key holds step, stop time, thresholds, VDD, a hash of the point code and the deck
       as written
     - tests/test_sens_runs.py
       ``test_cache_key_misses_on_step_threshold_and_measure_code``
     - covered
   * - Second review, case 4
     - One arc left out, its cell kept; a cell written from an earlier run's result
     - high
     - A cell with a failed arc is left out whole; earlier results removed before the
       runs; ``make lib`` exits non-zero naming it
     - tests/test_left_out.py
     - covered
   * - Second review, case 5
     - Disable timed on a driver current that is zero (Z held at the driven rail)
     - high
     - Z held at VDD/2 for both edges; a current below 1 µA before the edge is refused
     - tests/test_disable_current.py; tests/test_measure.py
       ``test_disable_zero_current_before_the_edge_raises``
     - covered
   * - R1
     - Sensitivities on the refined grid need about 63 minutes on 2 cores before
       nominal, playback and signoff
     - high
     - x0 and s on the 5 × 5 base grid; the CI sample as whole groups
     - configs/grid.toml base axes; CI's clean-clone runs
     - covered for sensitivities
   * - R2
     - Signoff's rebuilt check fails when CI writes LVF on the sample only
     - medium
     - liberty/ commits the libraries that CI writes (``make samples``)
     - signoff's rebuilt check, both configurations
     - covered
   * - R3
     - The sign-flip fault may be caught nowhere
     - medium
     - Playback judges every entry of the sample's groups; the bench prints each
       entry's expected margin
     - tests/test_affine.py ``test_sign_flip_margin_written_out``; signoff's fault
       sign_flip
     - covered
   * - R4
     - The disable check against a weak pull cannot pass, and its flatness cannot fail
     - high
     - No weak pull: a second simulation of the same quantity (row F1); other holds
       and the rail current are a study with no bound
     - tests/test_disable_second.py
     - covered
   * - R5
     - The three-state load convention may disagree with signoff's arcs check
     - medium
     - Both conventions built and measured; index − C_Z kept because OpenSTA agrees
       with it
     - scripts/load_convention.py (SIFTA method, "Load convention")
     - covered; signoff's disagreement stands as 'tool:' rows
   * - T1
     - The grid's cap of 4 added points leaves inv_1 out
     - medium
     - At most 12 added points an axis
     - tests/test_grid.py ``test_twelve_added_points_are_allowed``,
       ``test_a_thirteenth_point_leaves_the_arc_out``
     - covered
   * - T2
     - The tt LVF rule leaves cells with nominal tables that nothing judges
     - medium
     - A nominal and an LVF library a corner, each under its own signoff
       configuration
     - tests/test_two_libraries.py
     - covered
   * - P1
     - Without an inverter and a NAND2 in a library, ABC cannot map onto it
     - high
     - inv_1 and nand2_1 built; bench ``mapping`` maps and proves two designs
     - tests/test_mapping.py
     - covered for the nominal libraries; open for make lib's LVF ones
       (miss:lvf_mapping)
   * - P2
     - 200 chain samples cannot resolve a 10% sigma bound (5% standard error)
     - medium
     - More samples a chain and a paired figure on the same draws (500 after F7)
     - bench ``path`` (the paired figure beside each gated one)
     - covered
   * - P3
     - One sizing cannot keep the close chain close at both corners (17-39 ps apart at
       ss against θ of about 11 ps)
     - high
     - A balancing load picked a corner from the stored tables (each edge its own after
       V1)
     - the close chain's assert on \|a0 − b0\| < θ (α of −0.09 to 0.01 at tt and ss);
       tests/test_path.py ``test_balance_equalises_the_table_arrivals``
     - covered
   * - P4
     - The budget undercounted the reltol sample (about 11,850 runs)
     - medium
     - The reltol pair on three whole groups, its run cost measured first (1.02 times
       tt's CPU a run on buf_4 A->X)
     - ``make sample``'s reltol stage in CI; SIFTA method, "Drift comparer"
     - covered
   * - F1
     - The disable bench's second route timed another event (the rail current stops
       13 ps at tt, 21 ps at ss before Z's)
     - high
     - A second simulation of the same quantity: ngspice in batch, its own ``meas``, a
       step four times finer
     - tests/test_disable_second.py; bench ``tristate``, disable_over_bound 0.0053 at
       tt, 0.0059 at ss
     - covered
   * - F2
     - The disable and load rows were not accuracy rows
     - high
     - tristate_load and tristate_disable are accuracy rows
     - tests/test_pending.py ``test_tristate_rows_are_accuracy_rows``
     - covered
   * - F3
     - Yosys's abc hangs CI where TERM is unset or dumb (readline scrolls a line of 79
       characters)
     - high
     - Yosys runs with TERM=dumb and COLUMNS=8192; every yosys, sta and batch ngspice
       run has a time-out that ends its process group and names it
     - tests/test_mapping.py ``test_maps_with_term_unset_or_dumb``,
       ``test_yosys_past_its_timeout_fails``
     - covered
   * - F4
     - Pin capacitance as charge over the whole swing puts OpenSTA's einvp_1 → inv_1
       delay at 2.94 of the bound
     - low
     - Charge to the input's threshold
     - bench ``tristate``, tristate_load
     - covered
   * - F5
     - CI's budget rested on 56-58 ms a run; CI spends 150-170 ms
     - high
     - An arc, enable or pin-capacitance run stops once its output has settled
       (ngspice's ``stop when``)
     - tests/test_session.py, tests/test_transient.py; scripts/transient_cost.py
       ``--stop``
     - built; CPU a run 0.512 of the full run over both corners (0.45 at tt, 0.57 at
       ss), so the goal of half is not met at ss
   * - F6
     - The review table was not where the specification puts it, and had no severity
     - medium
     - This table
     - this file
     - covered
   * - F7
     - 1,000 chain samples a chain, edge and corner add 18-27 minutes on 2 CPUs
     - medium
     - 500 samples a chain, edge and corner
     - bench ``path``, 500 samples a chain, edge and corner
     - covered
   * - V1
     - One balancing load cannot keep the close chain close on both edges
     - high
     - Each edge its own transient and its own balancing load a corner
     - the close chain's assert on \|a0 − b0\| < θ; loads on Y1 of 33.14 and 14.83 fF
       at tt, 31.94 and 15.83 fF at ss (rise, fall)
     - covered
   * - V2
     - A 50 ps input interpolates with the flagged 122.5 ps entries at tt
     - high
     - x0 and s at each stage's own operating point and side state; input at 35 ps or
       less
     - ``sifta path`` fails on a flagged stage; inner input slews of 9.5-62 ps at tt
       and 14-85 ps at ss on the distinct and close chains, and up to 132.7 ps (tt) and
       185.5 ps (ss) at the tied chain's xor2_1, none flagged
     - covered
   * - V3
     - Whole chain groups in the CI sample take CI to 45-52 minutes on 2 CPUs
     - high
     - The chains' operating points only; a chain run's cost measured first
       (scripts/chain_cost.py)
     - CI's clean-clone run (SIFTA method, "Path check", runs and time)
     - covered
   * - V4
     - The drift key leaves out ``when``, so xor2_1's A arcs under B and !B pair wrongly
     - medium
     - ``when`` in the key; a repeated key is an error
     - tests/test_drift.py ``test_when_groups_pair_each_with_its_own``,
       ``test_repeated_key_fails``
     - covered
   * - V5
     - OpenSTA's POCV takes a missing sigma table as zero
     - medium
     - POCV only where every arc on the path has sigma, else the arcs are named
     - tests/test_path_sta.py ``test_arcs_without_sigma_are_named``;
       tests/test_lvf_sta.py ``test_chains_time_on_the_nominal_library_with_zero_sigma``
     - covered; CI's sample libraries name the arcs for every chain
       (miss:lvf_chain)
   * - Session stop time
     - ``Session.tran``'s check that a run reached its stop time used numpy's default
       atol of 1e-8 s, so a run ending up to 10 ns short passed
     - high
     - atol 0
     - tests/test_session.py ``test_early_end_accepted_only_where_met``
     - covered
   * - Run cache, deck writer
     - The key held the deck template and the point code but not the code that fills the
       template (sources, loads, the three-state hold), so an edit there reused old runs
     - medium
     - The key holds the deck as the Runner writes it, its model and cell paths aside
     - tests/test_sens_runs.py
       ``test_cache_key_misses_on_step_threshold_and_measure_code`` (an edited deck
       writer misses; another work folder and a copy of the project key the same runs)
     - covered
   * - Budget, Monte Carlo of ``make lib``
     - ``sifta mc --groups all`` at ss made 32,200 runs over 21 groups, above the budget
       table's 30,000 runs a corner for ``make lib``
     - low
     - None yet: CI's sample stays inside its 8,400 (5,600 at ss); fewer measured
       entries a group would change the sigma check, so the count stands as measured
     - ``sifta mc`` prints its runs against the budget (SIFTA method, "Monte Carlo of
       the λ model")
     - open
   * - Review draw, Sobol seed 4711
     - Six tt arcs miss playback at 1.5 ns, 0.5 fF on the falling output (2.0-2.7 ps
       against the 2 ps floor), among them four that pass under the committed seed
     - medium
     - None for the gate (a review draw is a score); the figures stand in the arcs'
       rows, and ``sifta mc`` and bench ``sigma`` take ``--seed`` for such draws
     - the arcs' rows in signoff/pending; tests/test_montecarlo.py
       ``test_sigma_bench_review_draw``, ``test_mc_review_draw_writes_beside_the_gate``
     - listed
   * - Path stage count
     - The chains have 32 stage-edges a corner (20 before the tied chain), so the path
       stage makes 992 runs a corner against the budget table's 360
     - low
     - None: each stage and edge is one entry, as the architecture asks; the three
       chains need that many stages
     - ``sifta path`` prints its runs against the budget
     - open
   * - Slew after a max
     - A max node's output slew has no rule in the architecture, so a max node that
       drove a further stage would carry an arbitrary slew
     - low
     - ``sifta path`` refuses a chain where a max node drives a stage; neither chain
       has one
     - sifta/path.py ``measure_stages``
     - covered by refusal
   * - write_path_spice, subcircuit names
     - OpenSTA 3.1.0's ``write_path_spice`` takes the last word of the line after each
       X line for a subcircuit to copy, so cells/*.spice stop it with error 1605
       (``l=0.15``, a comment's last word, ``.ends``)
     - medium
     - ``sifta cells`` also writes sta/subckts.spice: a subcircuit a device model, width
       and length, placed first, and a comment naming one before each ``.ends``; our
       decks read cells/*.spice unchanged
     - tests/test_path_sta.py
       ``test_form_is_read_by_write_path_spice_and_the_cells_are_not``;
       tests/test_cells.py ``test_committed_files_are_current``
     - covered
   * - Written deck, time step
     - ngspice stops on the deck as OpenSTA writes it ("timestep too small" at 10 ps):
       its 0.1 ps print step is also the max step, and the 1e-4 Ω nets make the system
       stiff there
     - medium
     - The ``.tran`` line gets the chain's own max step (0.56 ps at tt), and the 1e-4 Ω
       net shorts become 1e-2 Ω: at 1e-4 Ω a run took 91,149 Newton iterations and
       11-13 s, and one CI run (dfe3496) outlasted the 120 s time-out; at 1e-2 Ω 0.7 s,
       the delay 0.001 ps apart
     - bench ``path --sta`` (the written deck within 0.009-0.034% of the chain's own,
       bound 2%); tests/test_path_sta.py
       ``test_written_deck_gains_load_temperature_step_and_measure``
     - covered
   * - Tied chain, tt flag
     - A first order of the tied chain put mux2i_1's 93 ps rising output on nand2_1's A,
       whose sw_polycd never agrees at tt, so ``sifta path`` failed
     - medium
     - An order in which every inverting cell sits on a net that rises fast (input,
       maj3_1, buf_4); the check itself is unchanged
     - ``sifta path`` at tt (no flagged stage); SIFTA method, "Path check"
     - covered
   * - path_sta, side states
     - An arc without ``when`` holds its slowest side state, so OpenSTA times the
       distinct chain's falling edge 7.9% (tt) and 8.3% (ss) late: maj3_1's A→X stage
       244.391 ps against 214.208 ps in the chain's side state
     - medium
     - None: the tables hold the slowest side state as the architecture asks, and the
       figure stands inside the 10% bound with its cause stated
     - bench ``path --sta``; SIFTA method, "OpenSTA's timed paths"
     - open
   * - OpenSTA's slew with a tied ``when``
     - OpenSTA keeps xor2_1's A->X[B] group live with B tied to 1'b0 and carries its
       slew (36.810 ps against the !B group's 22.200 ps), so the tied chain times 0.9%
       above its stages' table sum at tt
     - low
     - None: OpenSTA's own rule, inside path_sta's bound
     - tests/test_path_sta.py ``test_tied_chain_at_nominal_against_its_table_sum``;
       SIFTA method, "Hand check"
     - noted
   * - Z's own capacitance at reltol=1e-4
     - At reltol=1e-4 three of einvp_1's four driver-off runs stop with "timestep too
       small" where Z's linear ramp ends (186.7 ps), so ``sifta sensitivities`` of the
       reltol pair failed before any einvp_1 entry
     - high
     - Z is ramped by a raised cosine in 8 PWL segments; C_Z moves by at most 0.01% at
       tt and ss, and the reltol pair's runs all end
     - tests/test_tristate_cell.py ``test_own_capacitance_at_tight_reltol``,
       ``test_eased_ramp``
     - covered
   * - Listed flags matched by a prefix
     - ``sifta sensitivities --listed`` took a row that says "flagged at
       sky130_tt_reltol" as a row of sky130_tt, because it matched the name as a
       substring, so a flag at tt could pass as listed
     - medium
     - The configuration's name is matched whole
     - tests/test_drift.py ``test_listed_rows_name_the_configuration_whole``
     - covered
   * - Y1
     - The unpaired path sigma carries the 500-sample Monte Carlo's 3% sampling error,
       so dropping the slew term improves every tt figure and flipping it breaches 10%
       on one chain-edge of four
     - medium
     - Bench ``path`` prints paired_sigma_error_pct (the forms on the Monte Carlo's own
       draws), on the locked row path_sigma_paired (5%): 3.57% at tt and 1.76% at ss
       as built; fault slew_flipped flips the term's sign and reads 15.37% and 19.19%
     - tests/test_path.py ``test_paired_sigma_just_inside_and_past_its_bound``,
       ``test_slew_flipped_fault_against_the_margins_forms``,
       ``test_slew_flipped_margin_against_the_paired_bound``; signoff fault
       slew_flipped
     - covered
   * - Y2
     - Clark's excess over the larger path mean is 0.6-1.0% of the close chain's mean,
       so a max that returns the larger constant's operand passes every gate at tt
     - medium
     - The excesses printed (Clark, paired, Monte Carlo with its standard error); the
       case written, caught at ss by path_sigma only, listed as miss:max_excess; no
       bound is set for the excess
     - tests/test_path.py
       ``test_a_max_returning_the_larger_operand_breaches_a_gated_figure`` (tt: an
       expected failure), ``test_excess_written_out_and_its_standard_error``
     - open
   * - Y3
     - The method called the path's mean gap a uniform optimism of the stage model
     - low
     - scripts/path_stages.py times each stage in the chain; the method's paragraph
       gives its table: the last stages are slower in the chain (3.2-8.9 ps), the
       first stage faster, and the distinct fall 0.87% (tt) and 0.99% (ss) slower in
       the model
     - tests/test_path_stages.py; SIFTA method, "Figures" of the path check
     - covered
   * - Y4
     - No test of a flagged operating point, a failed stage run, a failed chain sample,
       a stage driven by a max or the 1 pF balancing limit
     - low
     - A test each, with made-up runs and verdicts
     - tests/test_path_failures.py
     - covered
   * - Balance limit at 0.512 pF
     - The balancing load's search doubled past 1 pF before it tried it, so no load
       above 0.512 pF was tried (found by Y4's test at 0.98 pF)
     - low
     - The last step is held at 1 pF; the chains' loads (15-33 fF) are unchanged
     - tests/test_path_failures.py ``test_a_balance_just_under_1_pf_is_found``,
       ``test_a_balance_past_1_pf_fails``
     - covered
   * - Y8
     - sifta/grid.py imported characterize.py inside decide_grid while characterize.py
       imported grid.py
     - low
     - The table entry and EDGE_TABLES move to sifta/tables.py, below both
     - tests/test_imports.py ``test_no_import_cycle_among_sifta_modules``
     - covered
   * - Y5
     - A bench whose yosys hangs, ended by ``timeout -k 5 4``, left yosys, its shell and
       children running: Python's default SIGTERM runs no ``except``, so the program's
       group was never killed
     - medium
     - While an outside program runs, SIGTERM and SIGHUP raise in the bench, the group
       is killed and the bench exits 2 naming the program and the signal; the old
       handlers come back after
     - tests/test_external.py ``test_signal_kills_group_and_bench``,
       ``test_sigterm_ends_mapping_bench``, ``test_old_handlers_come_back``
     - covered
   * - Y6
     - An OpenSTA time-out of the tristate bench said ``(log none)`` and dropped the
       partial output
     - low
     - At a time-out or signal the output so far is appended to the program's log, which
       the message names; the tristate bench's OpenSTA run and ``yosys -V`` get a log
     - tests/test_external.py ``test_time_out_keeps_output_in_log``,
       ``test_tristate_sta_time_out_names_log``
     - covered
   * - Y7
     - The disable's second simulation took the table's first 10% crossing at one slew;
       at tt, 15.18 ps, einvp_1's cell_rise current crosses 10% three times
     - low
     - The batch deck also measures the last crossing, held to the first within the
       bound, at the table's first, middle and last slews (0.0126 at tt, 0.0190 at ss).
       The review's slew is not among the three; a one-off run of all ten slews put its
       two crossings 1.012 ps apart against 2 ps (ratio 0.506)
     - tests/test_disable_second.py; bench ``tristate``; SIFTA method, "Bench tristate"
     - covered
   * - Two OpenMP threads in a batch run
     - The batch ngspice runs (the disable's second simulation, the written path deck)
       passed ``-D num_threads=1``, which the BSIM4 code does not read; each run asked
       libgomp for two threads, and two runs at once on two CPUs spun past the 60 s
       time-out (CI at 9d021ad: the 10 ps cell_fall deck, a 0.35 s run)
     - high
     - OMP_THREAD_LIMIT=1 beside OMP_NUM_THREADS=1 in the runs' environment; the
       ineffective ``-D num_threads=1`` goes
     - tests/test_disable_second.py ``test_a_batch_run_has_one_thread``
     - covered
   * - Zero sigma in CI's LVF samples
     - POCV on the tt LVF sample: inv_1 between two buf_4 gets sigma 0.000 ps
     - medium
     - Method, README and bare-group comment: these samples are not for POCV
     - OpenSTA run of that path, 2026-12-22
     - noted
