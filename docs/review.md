# SIFTA review table

Each finding of "Design review of the SIFTA architecture", and each case of the second
review of the plan, with the test or run that covers it and its state. "Covered" means
the named test or run exists and passes on the current build; "open" names the part
that will cover it, which stands in signoff/pending.

| finding | what | covered by | state |
|---|---|---|---|
| L1 | four λ parameters unreachable by alterparam (statistical tails) | tests/test_session.py: `test_stripped_include_equals_kit_lines` (our include against the kit's `.lib` section, 1e-6), `test_alterparam_reaches_stripped_parameter` (sw_polycd moves inv_1's delay) | model include covered; the +2σ reach probe on every λ parameter is open (part:parameters) |
| L2 | a three-state output's own capacitance counted twice | tristate bench, `load_over_bound` | open (einvp_1 and sifta:spec:tristate_load) |
| L3 | the distinct chain's falling edge is a min | path check on both edges | open (sifta:spec:path_mean) |
| L4 | drift pairs entries at different loads | one grid for all corners: tests/test_grid.py (inside both corners' shipped ranges, base points present, at most 4 added an axis, an interval added exactly when its recorded miss is over 1); drift pairing by values | grid covered; drift open (part:drift) |
| L5 | the disable bench cannot settle | tristate bench, `disable_over_bound` | open (einvp_1 and sifta:spec:tristate_disable) |
| L6 | slew_derate_from_library applied inverted | tests/test_measure.py, derate 0.5 on a synthetic ramp, and the driver built by `full_ramp` measured back | covered |
| O2 | the close chain cannot exercise the two-moment max | close chain, assert on \|a0 − b0\| < θ, unit tests of the max | open (sifta:spec:path_mean) |
| O3 | the CI budget does not add up | each stage prints its run count, model loads and wall time (`characterize`, `grid`); the CI sample for sensitivities | counts printed for the nominal stage; CI sample open (part:sensitivities) |
| O4 | the step-agreement floor mixes units | step-rule tests in time per σ | open (part:sensitivities) |
| B1 | a reset at every grid point doubles every run | tests/test_session.py `test_alter_and_reset_routes_agree` (1e-6); the session re-applies its alters after `reset`, which re-loads the circuit | covered |
| B2 | the models load in about 9 s through `.lib` | the deck includes the files; docs/method.md, "Kit facts": 0.09-0.13 s against 4.9-14.2 s (2026-12-20) | covered |
| B3 | Monte Carlo by deck switching or merged benches | tests/test_session.py `test_workers_1_and_3_identical` (the pool); a sample's values with 1 and 3 workers | pool covered; Monte Carlo open (part:monte-carlo) |
| B4 | the CI sample | CI characterises every built cell nominally today; the sample for sensitivities, LVF, playback | open (part:sensitivities, part:lvf) |
| B5 | fault re-checks re-simulate and time out | run cache keyed on the runs' inputs | open (part:store) |
| second review, case 1 | path sigma leaves out the next stage's delay moving with the varying slew (three stages: 15 ps predicted, about 18 ps true) | rule written into the path part's row: carry each stage's output slew as an affine form and add (∂D/∂slew)·s_slew to the next delay, with slopes from the x0 tables | not built yet: listed under sifta:spec:path_sigma in signoff/pending; the case held for the plan |
