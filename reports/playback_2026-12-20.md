# Playback of inv_1, buf_4 and a22oi_1: signoff, make lib and a review draw of 2026-12-20

Runs, 2026-12-20, on the three cells inv_1, buf_4 and a22oi_1 at tt and ss, with the
affine bench of the SIFTA method, section "Playback: the affine model at unseen points
(bench `affine`)":

- `signoff run signoff/sifta_lvf.toml` after `make sample JOBS=7`, every run from the run
  cache that `make sample`'s own playback filled;
- `make lib JOBS=6` after the grid's cap went to 12: 2,400 runs a corner, none from the
  run cache, 13.7 minutes for the whole target on 6 workers;
- a review draw on the same stores, `python -m sifta.checks.affine --corner CORNER
  --groups all --no-library --seed 3001`, 2,400 new runs a corner.

## Signoff run

The signoff run judged the sample's groups of the cells in each LVF library:

| | tt | ss |
|---|---|---|
| groups judged | buf_4 A->X (a22oi_1 A1->Y and inv_1 A->Y not judged: their cells are out of the tt LVF library) | buf_4 A->X, a22oi_1 A1->Y (inv_1 A->Y not judged) |
| table entries checked | 100 | 200 |
| runs | 400 | 800 |
| worst_over_bound | 0.3783: buf_4 A->X cell_rise, 1.5 ns, 0.5 fF, point 2: direct 203.595 ps, x0 + s'Δλ 207.446 ps | 0.2792: a22oi_1 A1->Y rise_transition, 122.5 ps, 0.5 fF, point 5: 65.948 against 65.028 ps |
| plain drive | 0.3783 | 0.2382 |
| slowest of several side states | not judged | 0.2792 |
| sign_flip_margin_max (from the store) | 8.10, buf_4 cell_rise at 1.5 ns, 0.5 fF | 7.33, a22oi_1 A1 cell_fall at 1.5 ns, 0.5 fF |
| signoff's sign_flip fault: affine_unseen with the patch | 9.97 | 41.12 on inv_1 A->Y, which `make refit` writes without the playback gate (a22oi_1 A1->Y 9.05, buf_4 A->X 5.47) |

`make sample`'s own playback of the three sample groups (`--no-library`) gave the group
figures of the `make lib` table below, inv_1 A->Y included (1.027 at tt, 1.188 at ss).

## make lib

`make lib` plays back every group in the store, and `sifta liberty --store --playback`
leaves the cell of any group whose worst ratio is above 1 out of the LVF library. Worst
ratio by group:

| group | tt | ss |
|---|---|---|
| buf_4 A->X | 0.378 | 0.238 |
| a22oi_1 A1->Y | 0.245 (7 flagged entries not played) | 0.279 |
| a22oi_1 A2->Y | 0.321 | 0.298 |
| a22oi_1 B1->Y | 1.089, a miss: cell_fall, 1.5 ns, 0.5 fF, direct 3.363 ps, x0 + s'Δλ 5.542 ps | 0.421 |
| a22oi_1 B2->Y | 0.854 | 0.476 |
| inv_1 A->Y | 1.027, a miss | 1.188, a miss: cell_fall, 1.5 ns, 0.5 fF, direct 38.457 ps, x0 + s'Δλ 36.081 ps |

Both misses lie at the slowest slew and the lightest load of the falling output, where
the output falls while the input ramp is still rising: x0 is −62.8 ps (inv_1) and
−12.8 ps (a22oi_1 B1) at tt, 46.2 and 114.7 ps at ss, so the bound is at or near its
2 ps floor, while the store's s·σ of the nfet threshold there is 19.2-24.6 ps (of the
pfet threshold 5.6-8.4 ps). At the worst points the direct value moved by +16.1 ps
(a22oi_1 B1, tt: −12.75 to 3.36 ps) and −7.77 ps (inv_1, ss: 46.23 to 38.46 ps) where
the affine model moved by +18.3 and −10.1 ps: the part that is not linear, 2.2-2.4 ps,
exceeds the 2 ps floor. inv_1 is left out of the ss LVF library for its miss (at tt
its flagged entries already leave it out), a22oi_1 of the tt one for its flagged
entries, and both misses stand in their arc rows of signoff/pending. a22oi_1 at ss
passes on every group. Both cells keep their nominal tables in the nominal libraries.

## Review draw

A review draw is a score, not a gate. Its worst ratio by group, beside the committed
seed's:

| group | tt, seed 3001 | tt, committed | ss, seed 3001 | ss, committed |
|---|---|---|---|---|
| buf_4 A->X | 0.333 | 0.378 | 0.176 | 0.238 |
| a22oi_1 A1->Y | 0.232 | 0.245 | 0.178 | 0.279 |
| a22oi_1 A2->Y | 0.384 | 0.321 | 0.178 | 0.298 |
| a22oi_1 B1->Y | 0.865 | 1.089 | 0.365 | 0.421 |
| a22oi_1 B2->Y | 1.025 | 0.854 | 0.256 | 0.476 |
| inv_1 A->Y | 1.075 (cell_fall, 1.5 ns, 0.5 fF: direct −27.02 ps against −24.87 ps) | 1.027 | 0.799 | 1.188 |

Under each seed the worst point of the corner lies at the slowest slew and the lightest
load of a falling output, and every group above 1 under either seed is already out of
the LVF library at that corner (inv_1 at both, a22oi_1 at tt). The figures stand in the
arc rows of signoff/pending.
