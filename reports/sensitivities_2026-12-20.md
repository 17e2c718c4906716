# Sensitivities of inv_1, buf_4 and a22oi_1: sifta sensitivities of 2026-12-20

Run: `python -m sifta sensitivities configs/sky130_CORNER.toml --cells
sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_4 sky130_fd_sc_hd__a22oi_1 --jobs 6`, at tt
and ss, 2026-12-20: the six arcs of the three cells, 300 entries a corner. The reports
are in build/report/CONFIG/sensitivities.md. The rule that these runs apply is in the
SIFTA method, section "Sensitivities".

| | tt | ss |
|---|---|---|
| runs (of them from the run cache, made by the CI sample's run before) | 9,272 (3,078) | 9,152 (3,034) |
| runs an entry | 30.9 | 30.5 |
| CPU a run in the workers | 56 ms | 58 ms |
| entries a CPU-second, without the cache | 0.58 | 0.57 |
| flagged entry-parameters | 21, all sw_polycd, all cell_fall (rising input): inv_1 A (4), a22oi_1 A1 (7), B1 (8), B2 (2) | none |

The same command in `make lib JOBS=6` after the grid's cap went to 12 (2026-12-20, no
run from the cache) made the same counts (9,272 and 9,152 runs) and flagged the same 21
entry-parameters, at 152 and 146 ms CPU a run in the workers (1,406 and 1,337 CPU-s).
CI's clean-clone run of the sample on 2 CPUs measured 176 and 174 ms (4,572 runs, 806
CPU-s at tt; 4,498 runs, 784 CPU-s at ss). The counts are the budget's. The cost a run
was 2.6 to 3.1 times the 56-58 ms of the table with the transient settings unchanged.
The machine or its load differs, which these runs did not measure further.

Verdicts by parameter (delay and transition together, 600 a parameter a corner; tt then
ss): the first pair agreed for 82-100% of the vth, activecd and polycd values and
39-54% of the cj and tox ones; below floor: 61% / 53% (nsd_pw_cj), 50% / 46%
(psd_nw_cj), 51% / 53% (tox), 11-18% (vth), under 4% (activecd, polycd); pair 2 or 3
needed for 3.0% of polycd at tt, under 0.5% otherwise. Largest |s·σ| of the delay
tables: the pfet threshold on the rising output (81-87 ps on a22oi_1's cell_rise at
1.5 ns, 88.8 fF, x0 about 2,000 ps, at tt; 128-136 ps at ss) and the nfet threshold on
a22oi_1's and inv_1's falling output (28-33 ps at tt, 41-48 ps at ss); buf_4's
largest is 64 ps (rise_transition, 35 ps, 561 fF, tt).
