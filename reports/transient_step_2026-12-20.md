# Max step, tail and crossings: scripts/transient_cost.py of 2026-12-20

Run: `python scripts/transient_cost.py`, 2026-12-20, 3,360 runs for the first five rows
of the table, and `--divs 12 15 18 --variant set` with cubic crossings, 672 runs, for the
last three. Each time inv_1 A->Y and a22oi_1 A1->Y and A2->Y ran in every side state, at
the four corners of each arc's base grid, both edges, tt and ss. The CPU time is the
worker's around the transient and its measurement, and "Δ" is the worst change against
the same settings at a step four times finer. The settings chosen are those of the SIFTA
method, section "Transient settings".

Cost per run before and after:

| settings | CPU a run | Δ delay | Δ slew |
|---|---|---|---|
| before: step /25, tail 0.5 ns + 120 kΩ × load, linear crossings | 232 ms | 0.122 ps | 0.061 ps |
| step /12, same tail, linear crossings | 115 ms | 0.436 ps | 0.289 ps |
| step /12, same tail, parabola crossings | 115 ms | 0.163 ps | 0.136 ps |
| step /12, tail 0.35 ns + 90 kΩ × load, parabola crossings | 89 ms | 0.163 ps | 0.136 ps |
| step /10, parabola crossings | 97 ms | 0.585 ps | 0.221 ps |
| step /12, short tail, cubic crossings | 91 ms | 0.257 ps | 0.113 ps |
| after: step /15, short tail, cubic crossings | 112 ms | 0.174 ps | 0.073 ps |
| step /18, short tail, cubic crossings | 133 ms | 0.111 ps | 0.059 ps |

The cubic replaced the parabola for its continuity, not its accuracy: at /12 the
transient's own error shows through it (0.257 ps at a22oi_1 A1, 1.5 ns, 0.5 fF), so the
step went to /15. Per run: 232 ms before, 112 ms after, 2.1 times less.

The worst point is always the slowest slew at the smallest load (a22oi_1 A1/A2,
1.5 ns, 0.5 fF). The shorter tail moves no delay or slew (0.0000 ps).
