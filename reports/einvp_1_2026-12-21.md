# einvp_1 at both corners: make sample and make lib of 2026-12-21

Runs, 2026-12-21: `make sample` (CI's build) for the disable tables, and `make lib
JOBS=6` on the eight cells (43.4 minutes of wall time) for the sensitivities, playback
and Monte Carlo. The three-state groups and their measurement are defined in the SIFTA
method, section "Three-state output (einvp_1)".

## Disable tables (make sample)

Values of TE->Z(disable) at slews 10, 122.5 and 1,500 ps:

| table | tt (ps) | ss (ps) | kit tt (ps) |
|---|---|---|---|
| cell_rise (Z driven low) | 10.81, 9.54, 37.82 | 16.04, 7.90, −44.11 | 12.86 at 10 ps, 16.42 at 122.5 ps, 43.90 at 1,500 ps |
| cell_fall (Z driven high) | 69.52, 118.42, 389.87 | 105.53, 159.86, 539.40 | 95.71, 148.76, 457.10 |

At ss the low-driving disable turns negative at slow slews, because the stack's current
falls to 10% while TE is still above its threshold.

## Sensitivities, playback and Monte Carlo (make lib)

einvp_1's three groups (worst ratios, Sobol seed 20261220 and PCG64 seed 20261221; an
earlier run of einvp_1 alone by the same commands gave the same figures):

| group | flagged entries tt | playback tt | playback ss | sigma ss |
|---|---|---|---|---|
| A->Z | 7 (cell_fall, sw_polycd) | 1.172 (a miss) | 0.457 | 0.276 |
| TE->Z(enable) | 3 (cell_fall, sw_polycd) | 0.639 | 0.262 | 0.356 |
| TE->Z(disable) | 0 | 1.026 (a miss) | 0.254 | 0.392 |

No entry is flagged at ss. The disable's playback miss at tt lies at the low-driving
output's slowest slew (1.5 ns: direct 14.54 ps against x0 + sᵀΔλ 12.49 ps, x0
37.82 ps, bound 2 ps). einvp_1 so stays out of the tt LVF library and stands in
signoff/pending with each group's figures, and at ss it carries sigma on all three
groups. CI's sample holds TE->Z(enable) (the three-state enable class), whose sigma at
ss in CI's build is 0.356. The same `make lib` left every other cell as before: its tt
LVF library holds buf_4 alone, its ss LVF library every cell but inv_1 (playback
1.188), and its Monte Carlo at ss ran 24,207 runs on 21 groups (budget 30,000), no group
above 0.44.
